# ninsat 140 GHz LNA macro

ninsat is a 140 GHz low-noise amplifier hard macro on IHP SG13G2 for the
pixel receiver of a passive millimetre-wave imager. Three common-emitter
npn13G2 stages run at 0.7 mA each, a third of the peak-fT current density,
with the base-collector junction slightly forward-biased, from a 1.2 V
supply. A one-unit replica fed by a PTAT reference current sets every stage
current, and R_C sets each base-collector voltage. An sg13_lv switch network
powers the macro down and wakes it within 50 ns. The core (the four HBTs,
their bias resistors and every capacitor) is drawn by a script and extracted;
the matching networks are lumped lines and inductors with a Q of 15 outside
it.

## 1. Block diagram

```
            vdd ──┬──────────── R_C x3 ── vc1..vc3 (C_C to vss) ── feed ── stub ends (RF short)
                  │
 rfin ─ M_IN ─ Q1 (R_E‖C_E, L_E) ─ M_12 ─ Q2 (R_E‖C_E) ─ M_23 ─ Q3 (R_E‖C_E) ─ M_OUT ─ rfout
                  │ R_B            │ R_B                │ R_B
                  └────────────────┴──────── vb ────────┘  (C_B to vss)
                                              │
 iref ─── lna_switch (PMOS series, NMOS pull-down, inverter) ─── en
                                              │
                                  replica Q_R (R_B, R_E)
```

## 2. Results

The table below gives the figures of one run of `make test` (`signoff run
signoff/lna.toml`, verdict SIGNOFF OPEN) on the drawn and extracted core,
with the switch, the match cells and the bench circuits as schematics (they
are never drawn). Rows marked open stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21 at 140 GHz, typical | at least 15 dB | 11.13 dB | | | open |
| S21, least from 130 to 150 GHz | at least 12 dB | 8.99 dB | 5.30 dB | 12.77 dB | open |
| S11, greatest from 130 to 150 GHz | at most -7 dB | -12.78 dB | -13.48 dB | -10.81 dB | met |
| Noise figure at 140 GHz | at most 10 dB | 7.02 dB | 7.57 dB | 6.65 dB | met |
| mu, least from 1 to 300 GHz, enabled | above 1 | 1.000016 | 1.000016 | 1.000015 | met |
| mu, least from 1 to 300 GHz, disabled | above 1 | 1.000015 | 1.000015 | 1.000015 | met |
| DC power, settled | at most 4 mW at tt | 3.26 mW | | | met |
| Supply current error 50 ns after enable | at most 2 % | 0.016 % | 0.032 % | 0.003 % | met |
| Supply current, disabled, 85 C | at most 2 uA | 0.089 uA | 0.020 uA | 0.377 uA | met |
| Model S21 against transistors | within 0.5 dB | | | | open (no model) |
| S21 at 140 GHz, stretch | at least 15 dB | 11.13 dB | 7.21 dB | 15.15 dB | missed (stretch) |
| Noise figure at 140 GHz, stretch | at most 8 dB | 7.02 dB | 7.57 dB | 6.65 dB | met (stretch) |
| Stage currents, sigma/mean, 20 samples | reported | 9.9 %, 12.3 %, 11.2 % | | | reported |
| vdd less the iref pin (own row) | at least 0.15 V | 0.304 V | 0.152 V | 0.467 V | met |
| Base-collector voltage, stages 1 to 3 (own rows) | -0.15 V to 0.3 V | +0.077 V | +0.176 V | -0.032 V | met |
| Kick response, late over early peak (own row) | at most 0.25 | 0.014 | 0.016 | 0.010 | met |

mu comes closest to 1 near 1 GHz, where both ports look into their small DC
blocks. In the same run the bench reference delivers 688 uA at tt, 1.7 %
below its PTAT value, and 550 uA at slow_cold, 6.8 % below
(doc/design_notes.rst, section 2.3).

The drawn core alone (`signoff run signoff/lna_core.toml`, verdict SIGNOFF
PASS) has no DRC error, matches its schematic in LVS, draws 3.27 mW at tt on
its own power bench and covers 19800 um2 (96 um by 206 um). Its extracted
bases and collectors carry 4.9 to 5.2 fF each, with 0.19 fF from base to
collector (`python3 design/node_caps.py` on the netlist of `make extract`,
doc/design_notes.rst, section 5).

The mismatch run (`make mismatch`, 20 fixed-seed samples, extracted core,
doc/mismatch.csv) gives the spread below at tt.

| Figure | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|
| S21 at 140 GHz | 10.97 dB | 0.38 dB | 10.06 dB | 11.66 dB |
| Noise figure at 140 GHz | 7.11 dB | 0.26 dB | 6.62 dB | 7.65 dB |
| DC power | 3.30 mW | 0.22 mW | 2.85 mW | 3.74 mW |
| iref headroom | 0.303 V | 0.006 V | 0.292 V | 0.311 V |

At slow_cold the iref headroom has a least of 0.142 V, and at fast_hot one
sample of vbc2 reaches -0.157 V; both stand in signoff/pending.

The crossings run (`make crossings`, extracted core, doc/crossings.csv) holds every bounded
figure at the six crossings of supply, temperature and kit corners. Gain and
noise there are recorded as measured: with slow HBTs at 85 C and 1.08 V,
S21 at 140 GHz is 3.0 dB and the noise figure 10.2 dB.

The pictures below come from `make plots` and `make layout-png` (extracted
core and built GDS).

![S-parameters](doc/img/sparameters.png)
![Noise figure](doc/img/noise.png)
![Drawn core](doc/img/lna_core_layout.png)

## 3. Pins

The macro has the pins below. Voltages are with respect to vss.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | 50 ohm, AC-coupled by a cap_cmim |
| rfout | RF output | into the detector input (100 ohm with 10 fF), AC-coupled |
| vdd | supply | 1.2 V, 1.08 V to 1.32 V |
| vss | ground | substrate, bypass and emitter returns |
| iref | bias input | 0.7 mA at 27 C, proportional to absolute temperature, sourced into the pin |
| en | digital input | 1.2 V CMOS, high enables, low powers down |

The iref pin sits at the replica base voltage plus the drop of the series
switch, 0.89 V at 27 C and 0.93 V at slow_cold (bias bench in `make test`,
extracted core), and up to 0.94 V at slow_cold with mismatch (`make
mismatch`), so the reference source must deliver its current with
0.14 V of headroom at 1.08 V. The source must be powered from the macro's
vdd and must never drive the pin above it. When the macro is disabled the
pin rises to vdd, and the source must then stop without harm.

The core's ports lie on its top edge as TopMetal2 pads, 2 um wide with 2 um
between them, in the order below from left to right (gaps as `make gds`
prints them from the drawn layout). The match networks and
the e ports share the top-metal ground around the core.

| Port group | Pads | Gap |
|---|---|---|
| vss, vb | over the first dummy and the replica | |
| Stage 1 | b1, e1, c1, vc1 | 36 um from the left edge to b1 |
| Stage 2 | b2, e2, c2, vc2 | 8 um from c1 to b2 |
| Stage 3 | b3, e3, c3, vc3 | 8 um from c2 to b3, 20 um from c3 to the right edge |
| vss | over the last dummy | |

## 4. Commands

The main job runs every testbench at the typical corner, prints each figure
and row verdict, and ends with a count of the rows met and missed; it fails
only when a bench gives no figure:

    make bench

The tests, as CI runs them (`make gds`, then `signoff run` on each
configuration in signoff/, then the project's own tests):

    make test

`.ci/run` installs what the tests use and calls `make test`. The design jobs
outside CI are `make gds` (draws build/gds/lna_core.gds and prints the drawn
distances and paths), `make extract`, `make stage-gain` (one stage's gains on
the schematic, doc/stage_gain.csv), `make cascade` (a first fit of the
networks on a cascade of the extracted stages), `make match` (fits the match
cells on the extracted netlist), `make plots` and `make layout-png`
(doc/img/), `make crossings` (doc/crossings.csv) and `make mismatch`
(doc/mismatch.csv).

## 5. Tools

The project needs ngspice 45, KLayout with the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy and pytest (scipy and matplotlib for the
design jobs), and `signoff`, the sign-off command, which runs the kit's DRC,
Magic and Netgen itself. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending,
which lists each row not met and each part not built yet.

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | lna_core, lna_switch, lna_match_in, lna_match_12, lna_match_23, lna_match_out, and lna_top, which connects them and carries the drawn paths that extraction leaves out |
| layout/ | lna_core.py, the script that draws the core |
| benches/ | sp_on, sp_off, noise, wake, off, bias, kick and core_power testbenches, the shared harness, and the measurements in measure/ |
| signoff/ | lna.toml and lna_core.toml, their locked limits, and the pending list |
| design/ | stage-gain job, cascade model, network fit, node table, crossings and mismatch jobs, plots |
| doc/ | design review, design notes, gain attempts, crossings and mismatch tables, stage-gain table and pictures |
| tests/ | tests of the measurements and design jobs, their cases, and the planted faults |
