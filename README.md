# ninsat 140 GHz LNA macro

ninsat is a 140 GHz low-noise amplifier hard macro on IHP SG13G2 for the
pixel receiver of a passive millimetre-wave imager. Three common-emitter
npn13G2 stages run at 0.7 mA each, a third of the peak-fT current density,
with the base-collector junction slightly forward-biased, from a 1.2 V
supply. A one-unit replica fed by a PTAT reference current sets every stage
current, and R_C sets each base-collector voltage. An sg13_lv switch network
powers the macro down and wakes it within 50 ns. The matching networks are
lumped lines and inductors with a Q of 15 outside the core.

## 1. Block diagram

```
            vdd ──┬──────────── R_C x3 ── vc1..vc3 (C_C to vss)
                  │
 rfin ─ M_IN ─ Q1 (R_E‖C_E, L_E) ─ M_12 ─ Q2 (R_E‖C_E, 5 pH) ─ M_23 ─ Q3 (R_E‖C_E, 5 pH) ─ M_OUT ─ rfout
                  │ R_B            │ R_B                       │ R_B
                  └────────────────┴─────────── vb ────────────┘  (C_B to vss)
                                                │
 iref ─── lna_switch (PMOS series, NMOS pull-down, inverter) ─── en
                                                │
                                  replica Q_R (R_B, R_E)
```

## 2. Results

The table below gives the figures of one run of `make test` (`signoff run
signoff/lna.toml`, verdict SIGNOFF OPEN) on the schematic, with estimated wire
loads and no layout. Rows marked open stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21 at 140 GHz, typical | at least 15 dB | 13.73 dB | | | open |
| S21, least from 130 to 150 GHz | at least 12 dB | 11.37 dB | 6.89 dB | 16.10 dB | open |
| S11, greatest from 130 to 150 GHz | at most -7 dB | -12.28 dB | -14.15 dB | -8.49 dB | met |
| Noise figure at 140 GHz | at most 10 dB | 6.48 dB | 6.88 dB | 6.23 dB | met |
| mu, least from 1 to 300 GHz, enabled | above 1 | 1.00003 | 1.00003 | 1.00004 | met |
| mu, least from 1 to 300 GHz, disabled | above 1 | 1.00003 | 1.00003 | 1.00003 | met |
| DC power, settled | at most 4 mW at tt | 3.28 mW | 2.35 mW | 4.46 mW | met |
| Supply current error 50 ns after enable | at most 2 % | 0.010 % | 0.006 % | 0.029 % | met |
| Supply current, disabled, 85 C | at most 2 uA | 0.089 uA | 0.020 uA | 0.377 uA | met |
| Model S21 against transistors | within 0.5 dB | | | | open (no model) |
| S21 at 140 GHz, stretch | at least 15 dB | 13.73 dB | 9.23 dB | 18.56 dB | missed (stretch) |
| Noise figure at 140 GHz, stretch | at most 8 dB | 6.48 dB | 6.88 dB | 6.23 dB | met (stretch) |
| Stage currents, sigma/mean, 20 samples | reported | 12.2 %, 11.6 %, 10.2 % | | | reported |
| vdd less the iref pin (own row) | at least 0.15 V | 0.312 V | 0.159 V | 0.476 V | met |
| Base-collector voltage, stages 1 to 3 (own rows) | -0.15 V to 0.3 V | +0.022 V | +0.130 V | -0.097 V | met |
| Kick response, late over early peak (own row) | at most 0.25 | 0.015 | 0.023 | 0.009 | met |

The power at slow_cold and fast_hot is printed for information, since the
power row binds at tt only. mu comes closest to 1 at 1 GHz, where both ports
look into their small DC blocks, and is at least 1.05 from 100 to 300 GHz at
tt and fast_hot (sp_on with mu split by range, schematic).
The bench reference delivers about 2 % less than its PTAT value at tt and
6 % less at slow_cold (doc/design_notes.rst, section 2.3).

## 3. Pins

The macro has the pins below. Voltages are with respect to vss.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | 50 ohm, AC-coupled by a cap_cmim |
| rfout | RF output | into the detector input (100 ohm with 10 fF), AC-coupled |
| vdd | supply | 1.2 V, 1.08 V to 1.32 V |
| vss | ground | substrate and emitters |
| iref | bias input | 0.7 mA at 27 C, proportional to absolute temperature, sourced into the pin |
| en | digital input | 1.2 V CMOS, high enables, low powers down |

The iref pin sits at the replica base voltage plus the drop of the series
switch, 0.89 V at 27 C and 0.92 V at slow_cold, so the reference source must
deliver its current with 0.15 V of headroom at 1.08 V. The source must be
powered from the macro's vdd and must never drive the pin above it. When
the macro is disabled the pin rises to vdd, and the source must then stop
without harm.

## 4. Commands

The main job runs every testbench at the typical corner:

    make bench

The tests, as CI runs them (`signoff run` on each configuration in
signoff/, then the project's own tests):

    make test

`.ci/run` installs what the tests use and calls `make test`. Design jobs
outside CI are `make stage-gain` (one stage's available and unilateral gain,
doc/stage_gain.csv), `make cascade` (a first fit of the networks on a cascade
of measured stage S-parameters), `make match` (fits the match cells on the
netlist) and `make plots` (doc/img/).

## 5. Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with numpy and pytest (scipy and matplotlib for the design jobs),
and `signoff`, the sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which lists each row not met and each part not built yet.

## 6. Files

| Folder | Contents |
|---|---|
| cells/ | lna_core, lna_switch, lna_match_in, lna_match_12, lna_match_23, lna_match_out, and lna_top, which connects them |
| benches/ | sp_on, sp_off, noise, wake, off, bias and kick testbenches, the shared harness, and the measurements in measure/ |
| signoff/ | lna.toml, the locked lna.limits.toml and the pending list |
| design/ | stage-gain job, cascade model, network fit and plots |
| doc/ | design review, design notes, gain attempts, stage-gain table and plots |
| tests/ | tests of the measurements and the stage-gain job, their cases, and the planted faults |
