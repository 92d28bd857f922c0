#!/usr/bin/env python3
# ==============================================================================
# bench.py : model bench, transistor runs, fit and comparison
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT  = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
MODEL = ROOT / "model" / "lna.va"
CARD  = "lna_fitted"

F_CENTRE    = 140e9
EDGE        = 100e-9
RECORD_END  = 1.1e-6
FIT_END     = 300e-9

# Compression records: cycles run before the read, and cycles read
SETTLE_CYCLES       = 1540
SMALL_SIGNAL_CYCLES = 50
LAST_CYCLES         = 10

# Fixed, not fitted: the enable threshold's width and the reference pin's
# leak with the bias open
EN_WIDTH   = 0.05
G_IREF_OFF = 1e-9

# Lines of an ngspice log that make its results worthless
NGSPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|is not a valid|undefined parameter|could not find|can't find|"
    r"too (few|many) parameters|unknown (model|device|subckt)|unrecognized parameter", re.I)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def prepare(folder, header, netlist, more=None):
    """The decks include header.spice, cells.spice and root/ from their own
    folder, so the run folder gets those names, and those of more."""
    links = {"header.spice": Path(header), "cells.spice": Path(netlist), "root": ROOT} | dict(more or {})
    for name, target in links.items():
        place = folder / name
        if place.resolve() == target.resolve():
            continue
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)


def run_deck(folder, name, spice_init=None):
    """One deck of model/decks in the run folder. Under signoff the
    environment names its start-up file; elsewhere spice_init does."""
    deck = folder / f"{name}.sp"
    shutil.copyfile(DECKS / f"{name}.sp", deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if spice_init is not None:
        environment["SPICE_USERINIT_DIR"] = str(spice_init)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice {name}: {reason} (see {log})")
    return text


def compile_model(folder):
    target = folder / "lna.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise BenchError(f"openvaf: {message[-1] if message else f'exit code {done.returncode}'}")


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def at_frequency(freq, values, target):
    index = int(np.argmin(abs(freq - target)))
    if abs(freq[index] - target) > 1e-6*target:
        raise BenchError(f"the sweep has no point at {target/1e9:g} GHz")
    return values[index]


def fundamental(time, wave, freq, cycles):
    """Amplitude at freq over the last whole cycles of an evenly sampled record."""
    start = time[-1] - cycles/freq
    if time[0] > start + 1e-2/freq:
        raise BenchError(f"the record holds {(time[-1] - time[0])*freq:.2f} cycles, fewer than the {cycles} read")
    keep = time >= start - 1e-3/freq
    if np.count_nonzero(keep) < 16*cycles:
        raise BenchError(f"the record holds too few points in its last {cycles} cycles")
    t, v = time[keep], wave[keep]
    steps = np.diff(t)
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-3*steps.mean():
        raise BenchError(f"the record is not evenly sampled in its last {cycles} cycles")
    weights = np.full(t.size, 1.0)
    weights[[0, -1]] = 0.5
    phase = np.exp(-2j*np.pi*freq*t)
    return float(abs(2*np.sum(weights*v*phase)/np.sum(weights)))


def read_record(path, settle_cycles, freq=F_CENTRE, cycles=LAST_CYCLES):
    """Source and output amplitudes at freq over the last cycles of a record
    of v(src) and v(rfout). The read must start settle_cycles into the run
    or later."""
    table = fit.read_table(path, 4)
    time = table[:, 0]
    if np.any(table[:, 2] != time):
        raise BenchError(f"{path}: the source and output have different time points")
    first = time[-1]*freq - cycles
    if first < settle_cycles - 1e-3:
        raise BenchError(f"{path}: the last {cycles} cycles start at cycle {first:.2f}, "
                         f"before the record has settled at cycle {settle_cycles}")
    try:
        return fundamental(time, table[:, 1], freq, cycles), fundamental(time, table[:, 3], freq, cycles)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def read_compression(folder, levels):
    """The small-signal record first, then every compressed level, each read
    after its own settling count."""
    sources, outputs = [], []
    for index in range(levels):
        settle = SMALL_SIGNAL_CYCLES if index == 0 else SETTLE_CYCLES
        source, output = read_record(folder / f"transistor_compression_{index}.txt", settle)
        sources.append(source)
        outputs.append(output)
    return np.array(sources), np.array(outputs)


def compression_levels():
    text = (DECKS / "transistor_compression.sp").read_text()
    written = re.findall(r"(?m)^\s*wrdata transistor_compression_(\d+)\.txt ", text)
    if sorted(map(int, written)) != list(range(len(written))) or len(written) < 2:
        raise BenchError("transistor_compression.sp must write a small-signal record and at least one level")
    return len(written)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_model(folder, temp_c):
    freq, s11, s21, s22 = fit.read_sparameters(folder / "transistor_sp.txt")
    params = fit.fit_input(freq, s11) | fit.fit_output(freq, s22)
    params |= fit.fit_gain(freq, s21, params)

    nf_db = fit.read_values(folder / "transistor_noise.log", ["nf_140_db"])["nf_140_db"]
    params["sv_in"] = fit.fit_noise(params, nf_db, temp_c)

    sources, outputs = read_compression(folder, compression_levels())
    ratio = (outputs/sources)/(outputs[0]/sources[0])
    z_in = fit.input_impedance(params, F_CENTRE)
    inner = sources*abs(z_in/(z_in + fit.Z_SOURCE))*abs(fit.section_sum(params, F_CENTRE))
    params["v_sat"] = fit.fit_compression(inner[1:], ratio[1:])

    wake = fit.read_table(folder / "transistor_wake.txt", 8)
    time, supply, reference, v_iref, v_vdd = wake[:, 0], -wake[:, 1], wake[:, 3], wake[:, 5], wake[:, 7]
    core = supply - reference
    tau, before, after = fit.fit_settling(time, core, EDGE, FIT_END)
    tail = time >= RECORD_END - 0.1*(RECORD_END - EDGE)
    params |= {
        "tau_bias":   tau,
        "en_width":   EN_WIDTH,
        "idd_on":     after,
        "idd_off":    max(before, 0.0),
        "r_iref":     float(np.mean(v_iref[tail])/np.mean(reference[tail])),
        "g_iref_off": G_IREF_OFF,
    }

    transistors = {
        "s21_140_db":  float(20*np.log10(abs(at_frequency(freq, s21, F_CENTRE)))),
        "nf_140_db":   nf_db,
        "gain_ratio":  ratio.tolist(),
        "source_v":    sources.tolist(),
        "supply_ma":   float(1e3*np.mean(supply[tail])),
        "reference_ma": float(1e3*np.mean(reference[tail])),
        "iref_v":      float(np.mean(v_iref[tail])),
        "vdd_v":       float(np.mean(v_vdd[tail])),
    }
    return params, transistors, (freq, s21)


def write_card(folder, params):
    lines = [f".model {CARD} lna"]
    lines += [f"+ {name:<11}= {float(value):.10e}" for name, value in params.items()]
    (folder / "model.spice").write_text("\n".join(lines) + "\n")
    (folder / "model.json").write_text(json.dumps(params, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    folder = Path(setting("SIGNOFF_DIR"))
    temp_c = float(setting("SIGNOFF_TEMP"))
    prepare(folder, setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"))

    # Transistor runs
    for name in ("transistor_sp", "transistor_noise", "transistor_wake", "transistor_compression"):
        run_deck(folder, name)

    params, transistors, (freq, s21) = fit_model(folder, temp_c)
    write_card(folder, params)
    (folder / "transistors.json").write_text(json.dumps(transistors, indent=1) + "\n")

    # Model runs
    compile_model(folder)
    for name in ("model_sp", "model_noise", "model_wake"):
        run_deck(folder, name)
    noise = fit.read_values(folder / "model_noise.log", ["nf_140_db", "onoise_on_nv", "onoise_off_nv"])
    wake = fit.read_values(folder / "model_wake.log", ["settle_error_pct", "pdc_mw"])

    model_freq, model_s11, model_s21, model_s22 = fit.read_sparameters(folder / "model_sp.txt")
    _, s11, _, s22 = fit.read_sparameters(folder / "transistor_sp.txt")
    off_freq, _, off_s21, _ = fit.read_sparameters(folder / "model_sp_off.txt")
    if not (np.array_equal(model_freq, freq) and np.array_equal(off_freq, freq)):
        raise BenchError("the model's sweeps differ from the transistors'")
    model_db, transistor_db = 20*np.log10(abs(model_s21)), 20*np.log10(abs(s21))
    band = (freq >= 130e9) & (freq <= 150e9)

    figures = {
        "s21_error_db":          abs(at_frequency(freq, model_db - transistor_db, F_CENTRE)),
        "s21_140_db":            at_frequency(freq, model_db, F_CENTRE),
        "s21_off_db":            at_frequency(freq, 20*np.log10(abs(off_s21)), F_CENTRE),
        "band_error_db":         float(np.max(abs(model_db - transistor_db)[band])),
        "s21_phase_error_deg":   float(np.max(abs(np.angle(model_s21/s21, deg=True))[band])),
        "s11_error":             float(np.max(abs(model_s11 - s11)[band])),
        "s22_error":             float(np.max(abs(model_s22 - s22)[band])),
        "transistor_s21_140_db": transistors["s21_140_db"],
        "nf_140_db":             noise["nf_140_db"],
        "transistor_nf_140_db":  transistors["nf_140_db"],
        "onoise_on_nv":          noise["onoise_on_nv"],
        "onoise_off_nv":         noise["onoise_off_nv"],
        "pdc_mw":                wake["pdc_mw"],
        "settle_error_pct":      wake["settle_error_pct"],
        "tau_bias_ns":           1e9*params["tau_bias"],
        "v_sat":                 params["v_sat"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
