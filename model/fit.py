#!/usr/bin/env python3
# ==============================================================================
# fit.py : parameters of lna.va from transistor runs
# ==============================================================================

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

SECTIONS  = 6
Z_SOURCE  = 50.0
R_LOAD    = 100.0
C_LOAD    = 10e-15
K_BOLTZ   = 1.380649e-23
T_REF     = 290.0
F_CENTRE  = 140e9

# Band weighted in every fit, and the span of the impedance fits
BAND      = (100e9, 200e9)
BAND_GAIN = 3.0


class FitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of an ngspice wrdata file, whose vectors each come as x, y pairs
    or x, re, im triples. Anything short, ragged or not finite is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns:
            raise FitError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)

    if len(rows) < 2:
        raise FitError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")
    return table


def read_sparameters(path):
    """Frequency and S11, S21, S22 from wrdata of s_1_1 s_2_1 s_2_2."""
    table = read_table(path, 9)
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0) or np.any(table[:, 3] != freq) or np.any(table[:, 6] != freq):
        raise FitError(f"{path}: frequencies are not one rising sweep")
    s11 = table[:, 1] + 1j*table[:, 2]
    s21 = table[:, 4] + 1j*table[:, 5]
    s22 = table[:, 7] + 1j*table[:, 8]
    return freq, s11, s21, s22


def read_values(path, names):
    """name = number lines, each name exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        name = name.strip().lower()
        if sign and name in names:
            if name in found:
                raise FitError(f"{path}: {name} is printed twice")
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise FitError(f"{path}: {name} = {value.strip()!r} is not a number") from None
            if not math.isfinite(found[name]):
                raise FitError(f"{path}: {name} is not finite")
    if missing := [name for name in names if name not in found]:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# The model's own small-signal response
# ------------------------------------------------------------------------------
# These lines mirror lna.va. The fit divides the transistors' S21 by the
# model's own port terms, so the rational part absorbs what the impedance
# fits miss.

def input_impedance(p, freq):
    w = 2*np.pi*freq
    return p["r_in"] + 1j*w*p["l_in"] + 1/(1j*w*p["c_in"])


def network_impedance(p, freq):
    """The R || L || C part of the output impedance."""
    w = 2*np.pi*freq
    return 1/(1/p["r_out"] + 1/(1j*w*p["l_out"]) + 1j*w*p["c_out"])


def output_impedance(p, freq):
    return network_impedance(p, freq) + 1/(2j*np.pi*freq*p["c_blk"])


def load_impedance(freq):
    return 1/(1/R_LOAD + 2j*np.pi*freq*C_LOAD)


def port_terms(p, freq):
    """S21 over the sections' sum: input divider, output divider, and the
    power-wave factor of ports at 50 and 100 ohm."""
    z_in, z_out, z_load = input_impedance(p, freq), output_impedance(p, freq), load_impedance(freq)
    return 2*math.sqrt(Z_SOURCE/R_LOAD)*z_in/(z_in + Z_SOURCE)*z_load/(z_out + z_load)


def section_sum(p, freq, sections=SECTIONS):
    s = 2j*np.pi*np.asarray(freq, dtype=float)
    total = np.zeros(s.shape, complex)
    for k in range(1, sections + 1):
        w, q = 2*np.pi*p[f"f{k}"], p[f"q{k}"]
        total += (p[f"a{k}"]*s*w + p[f"b{k}"]*w*w)/(s*s + s*w/q + w*w)
    return total


def s21(p, freq):
    return port_terms(p, freq)*section_sum(p, freq)


def noise_figure_db(p, freq, temp_c):
    """Noise figure against 50 ohm at 290 K with the amplifier's source sv_in
    at the sensed input and the output network's resistor at the corner."""
    z_in, z_out, z_load = input_impedance(p, freq), output_impedance(p, freq), load_impedance(freq)
    to_output = section_sum(p, freq)*z_load/(z_out + z_load)
    from_source = z_in/(z_in + Z_SOURCE)*to_output
    network = 4*K_BOLTZ*(temp_c + 273.15)/p["r_out"]*abs(network_impedance(p, freq))**2
    output = p["sv_in"]*abs(to_output)**2 + network*abs(z_load/(z_out + z_load))**2
    return 10*np.log10(1 + output/abs(from_source)**2/(4*K_BOLTZ*T_REF*Z_SOURCE))


# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------
# Vector fitting with second-order sections as its basis, so a pair of real
# poles is one section with q under 0.5, as lna.va realizes it. Frequencies
# are scaled to F_CENTRE.

def _basis(s, denominators):
    columns = []
    for a1, a0 in denominators:
        den = s*s + a1*s + a0
        columns += [s/den, 1/den]
    return np.array(columns).T


def _real_system(matrix, vector, weight):
    matrix, vector = matrix*weight[:, None], vector*weight
    return np.vstack([matrix.real, matrix.imag]), np.concatenate([vector.real, vector.imag])


def _pair_roots(roots):
    """Stable denominators s^2 + a1 s + a0 from roots that come in conjugate
    pairs or as reals, the reals paired in order."""
    roots = np.where(roots.real > 0, -roots.real + 1j*roots.imag, roots)
    complex_roots = sorted((r for r in roots if r.imag > 1e-9*abs(r)), key=lambda r: r.imag)
    real_roots = sorted(r.real for r in roots if abs(r.imag) <= 1e-9*abs(r))
    if len(real_roots) % 2:
        raise FitError("an odd number of real poles")
    pairs = [(-2*r.real, abs(r)**2) for r in complex_roots]
    pairs += [(-(x + y), x*y) for x, y in zip(real_roots[0::2], real_roots[1::2])]
    return pairs


def rational_fit(freq, h, sections=SECTIONS, iterations=30, weight=None):
    """Sections of (c1 s + c0)/(s^2 + a1 s + a0) whose sum fits h. Returns the
    parameters f, q, a, b of lna.va for each section and the fitted response."""
    freq, h = np.asarray(freq, float), np.asarray(h, complex)
    if freq.shape != h.shape or freq.size < 4*sections:
        raise FitError(f"{freq.size} points for {sections} sections")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise FitError("a point is not finite")
    s = 1j*freq/F_CENTRE
    weight = np.ones(freq.size) if weight is None else np.asarray(weight, float)

    # Starting poles spread over the sweep, lightly damped
    centres = np.linspace(freq.min(), freq.max(), sections + 2)[1:-1]/F_CENTRE
    denominators = [(c/20, c*c) for c in centres]

    best = None
    for _ in range(iterations):
        phi = _basis(s, denominators)
        matrix, vector = _real_system(np.hstack([phi, -h[:, None]*phi]), h, weight)
        solution = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        sigma = solution[2*sections:]

        # Zeros of sigma, from its state-space form
        size = 2*sections
        a = np.zeros((size, size))
        b = np.zeros(size)
        c = np.zeros(size)
        for k, (a1, a0) in enumerate(denominators):
            i = 2*k
            a[i, i + 1] = 1
            a[i + 1, i], a[i + 1, i + 1] = -a0, -a1
            b[i + 1] = 1
            c[i], c[i + 1] = sigma[2*k + 1], sigma[2*k]
        denominators = _pair_roots(np.linalg.eigvals(a - np.outer(b, c)))

        # Residues on the new poles
        phi = _basis(s, denominators)
        matrix, vector = _real_system(phi, h, weight)
        numerators = np.linalg.lstsq(matrix, vector, rcond=None)[0]
        fitted = phi @ numerators
        error = float(np.sqrt(np.mean((weight*abs(fitted - h))**2)))
        if best is None or error < best[0]:
            best = (error, list(denominators), numerators, fitted)

    _, denominators, numerators, fitted = best
    params = {}
    for k, (a1, a0) in enumerate(denominators, start=1):
        w = math.sqrt(a0)
        params[f"f{k}"] = w*F_CENTRE
        params[f"q{k}"] = w/a1
        params[f"a{k}"] = numerators[2*k - 2]/w
        params[f"b{k}"] = numerators[2*k - 1]/a0
    return params, fitted


# ------------------------------------------------------------------------------
# Port impedances
# ------------------------------------------------------------------------------

def _fit_log(residual, start, names, low, high):
    guess = np.log([start[name] for name in names])
    result = least_squares(residual, guess, bounds=(np.log(low), np.log(high)))
    if not result.success:
        raise FitError(f"impedance fit of {', '.join(names)}: {result.message}")
    return dict(zip(names, np.exp(result.x)))


def fit_input(freq, s11):
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    target = Z_SOURCE*(1 + s11[band])/(1 - s11[band])
    names = ("r_in", "l_in", "c_in")

    def residual(x):
        model = input_impedance(dict(zip(names, np.exp(x))), freq[band])
        error = (model - target)/Z_SOURCE
        return np.concatenate([error.real, error.imag])

    # Start at resonance in the band, with the band's mean real part
    w = 2*np.pi*F_CENTRE
    start = {"r_in": max(float(np.mean(target.real)), 1.0), "l_in": 60e-12, "c_in": 1/(w*w*60e-12)}
    return _fit_log(residual, start, names, [1, 1e-13, 1e-16], [1e4, 1e-8, 1e-11])


def fit_output(freq, s22):
    """The detector's 10 fF sits across port 2, so it is taken out first."""
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    seen = R_LOAD*(1 + s22[band])/(1 - s22[band])
    target = 1/(1/seen - 2j*np.pi*freq[band]*C_LOAD)
    names = ("r_out", "l_out", "c_out", "c_blk")

    def residual(x):
        model = output_impedance(dict(zip(names, np.exp(x))), freq[band])
        error = (model - target)/R_LOAD
        return np.concatenate([error.real, error.imag])

    start = {"r_out": max(float(np.max(target.real)), 1.0), "l_out": 100e-12, "c_out": 5e-15, "c_blk": 200e-15}
    return _fit_log(residual, start, names, [1, 1e-13, 1e-17, 1e-15], [1e5, 1e-8, 1e-12, 1e-10])


# ------------------------------------------------------------------------------
# S21
# ------------------------------------------------------------------------------

def fit_gain(freq, s21_transistors, ports, sections=SECTIONS):
    """Sections whose sum, through the model's port terms, gives the
    transistors' S21. The band carries BAND_GAIN times the weight, and points
    more than 30 dB under the peak are weighted as if they were 30 dB under."""
    inner = s21_transistors/port_terms(ports, freq)
    floor = np.max(abs(inner))*10**(-30/20)
    weight = 1/np.maximum(abs(inner), floor)
    weight[(freq >= BAND[0]) & (freq <= BAND[1])] *= BAND_GAIN
    params, _ = rational_fit(freq, inner, sections, weight=weight)
    return params


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def fit_noise(p, nf_db, temp_c, freq=F_CENTRE):
    """sv_in that gives the transistors' noise figure, less what the output
    network's resistor adds. A figure under that floor gives sv_in = 0."""
    trial = dict(p, sv_in=0.0)
    floor = 10**(noise_figure_db(trial, freq, temp_c)/10) - 1
    wanted = 10**(nf_db/10) - 1
    z_in = input_impedance(p, freq)
    per_unit = 1/(4*K_BOLTZ*T_REF*Z_SOURCE)/abs(z_in/(z_in + Z_SOURCE))**2
    return max(wanted - floor, 0.0)/per_unit


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

_ANGLES = (np.arange(256) + 0.5)*np.pi/256


def limiter_ratio(x):
    """Fundamental out of tanh over the small-signal fundamental, for a sine
    of amplitude x times the limit."""
    x = np.atleast_1d(np.asarray(x, float))
    fundamental = np.array([2*np.mean(np.tanh(v*np.sin(_ANGLES))*np.sin(_ANGLES)) for v in x])
    return np.where(x > 0, fundamental/np.where(x > 0, x, 1), 1.0)


def fit_compression(amplitudes, gain_ratio):
    """v_sat of the limiter from the inner amplitude at each level and the
    transistors' gain over their small-signal gain at that level."""
    amplitudes, gain_ratio = np.asarray(amplitudes, float), np.asarray(gain_ratio, float)
    if amplitudes.size < 1 or np.any(gain_ratio <= 0) or np.any(amplitudes <= 0):
        raise FitError("compression needs one or more levels with positive figures")

    def residual(x):
        return 20*np.log10(limiter_ratio(amplitudes/math.exp(x[0]))) - 20*np.log10(gain_ratio)

    start = math.log(float(np.max(amplitudes)))
    low, high = start - 12, start + 12
    result = least_squares(residual, [start], bounds=([low], [high]))
    if not result.success:
        raise FitError(f"compression fit: {result.message}")

    # A limit on a bound means the levels show no compression (or expansion)
    if min(result.x[0] - low, high - result.x[0]) < 1e-3:
        raise FitError("the levels show no compression to fit")
    return math.exp(result.x[0])


# ------------------------------------------------------------------------------
# Bias state
# ------------------------------------------------------------------------------

def fit_settling(time, current, edge, end):
    """Time constant of a first-order step from edge, by least squares on the
    current normalized between its value before the edge and its mean over
    the last tenth of the record."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    before = current[time < edge]
    after = (time >= edge) & (time <= end)
    tail = time >= time[-1] - 0.1*(time[-1] - edge)
    if before.size < 2 or np.count_nonzero(after) < 10 or np.count_nonzero(tail) < 2:
        raise FitError("the record does not span the edge and its settled tail")
    start, final = float(before[-1]), float(np.mean(current[tail]))
    if abs(final - start) <= 1e-3*abs(final):
        raise FitError("the current does not step at the edge")
    shape = (current[after] - start)/(final - start)
    elapsed = time[after] - edge

    def residual(x):
        return 1 - np.exp(-elapsed/math.exp(x[0])) - shape

    result = least_squares(residual, [math.log(5e-9)], bounds=([math.log(1e-12)], [math.log(1e-6)]))
    return math.exp(result.x[0]), start, final
