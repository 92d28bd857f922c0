# ninsat 140 GHz LNA macro

ninsat is a 140 GHz low-noise amplifier hard macro on IHP SG13G2 for the
pixel receiver of a passive millimetre-wave imager. Three common-emitter
npn13G2 stages run at 0.7 mA each, a third of the peak-fT current density,
with the base-collector junction slightly forward-biased, from a 1.2 V
supply. A one-unit replica fed by a PTAT reference current sets every stage
current, and a small regulator (lna_feed) holds the collector feed rail at
the replica's base voltage, so each R_C sets its stage's base-collector
voltage whatever the supply. An sg13_lv switch network powers the macro
down and wakes it within 50 ns. The core (the four HBTs, their bias
resistors and every capacitor), the bias switch and the feed regulator are
each drawn by a script and extracted into every bench; the matching
networks are lumped lines and inductors with a Q of 15 outside them.
A Verilog-A model, fitted to the transistors at every corner, serves the
records that are too long for transistors.

The imager's pixel is the macro followed by lna_det, a drawn square-law
detector with a dark twin and a replica that share the macro's bias and
power-down scheme (pixel_top). Its rows are the project's own.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
figures at every corner, mismatch and crossings, curves, the model and its
records, and the rows not met.

## 1. Block diagram

```
            vdd -- lna_feed (vcc held at vb) -- vcc -- R_C x3 -- vc1..vc3 (C_C to vss) -- feed -- stub ends
                  |
 rfin - M_IN - Q1 (R_E||C_E, L_E) - M_12 - Q2 (R_E||C_E) - M_23 - Q3 (R_E||C_E) - M_OUT - rfout
                  | R_B            | R_B                | R_B
                  +----------------+-------- vb --------+  (C_B to vss)
                                              |
 iref --- lna_switch (PMOS series, NMOS pull-down, inverter) --- en
                                              |
                                  replica Q_R (R_B, R_E)

 pixel_top: rfin - lna_top - rfout - lna_det (Q_S on R_T to vbd, Q_D, replica Q_RD) - vid_s, vid_d
            iref_det - lna_switch (second copy) - vbd
```

## 2. Results

The table below gives the figures of `signoff run signoff/lna.toml -j 4` in
a clean clone of commit b9a4c60 (the datasheet, section 12, gives its
verdict and the faults run that followed), on the drawn and
extracted core, bias switch and feed regulator with the match cells and the
bench circuits as schematics. Rows marked open stand in signoff/pending,
where both are recorded as out of reach.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| S21 at 140 GHz, typical | at least 15 dB | 12.48 dB | | | open |
| S21, least from 130 to 150 GHz | at least 12 dB | 10.33 dB | 7.10 dB | 13.64 dB | open |
| S11, greatest from 130 to 150 GHz | at most -7 dB | -13.98 dB | -14.22 dB | -12.30 dB | met |
| Noise figure at 140 GHz | at most 10 dB | 6.92 dB | 7.36 dB | 6.60 dB | met |
| mu, least from 1 to 300 GHz, enabled and disabled | above 1 | 1.000041 | 1.000044 | 1.000039 | met |
| DC power, settled | at most 4 mW at tt | 3.41 mW | | | met |
| Supply current error 50 ns after enable | at most 2 % | 0.079 % | 0.096 % | 0.091 % | met |
| Supply current, disabled, 85 C | at most 2 uA | 0.27 uA | 0.07 uA | 1.09 uA | met |
| Model S21 at 140 GHz against transistors | within 0.5 dB | 0.003 dB | 0.000 dB | 0.002 dB | met (model) |
| S21 at 140 GHz, stretch | at least 15 dB | 12.48 dB | 9.04 dB | 16.01 dB | missed (stretch) |
| Noise figure at 140 GHz, stretch | at most 8 dB | 6.92 dB | 7.36 dB | 6.60 dB | missed (stretch): 9.75 dB with slow HBTs at 85 C, 1.08 V and 1.32 V (`make crossings` on e5e209f, extracted blocks, datasheet section 7), also missed with ss and worst-case passives and HBTs at 1.08 V and 85 C; met at tt, slow_cold and fast_hot |

The project's own rows are met at every corner: the iref headroom is
0.158 V at slow_cold with the switch's route extracted, every
base-collector voltage lies between +0.053 V and +0.069 V, the bench
reference delivers the specified PTAT current within 0.003 %, the feed
regulator's phase margin is 57.8 degrees or more, wake-up at ss, 1.32 V and
-20 C settles to 0.17 %, and the kick response decays to 0.016 or less. The
least mu where both ports reflect less than 0.9 is 1.11, and from 130 to
150 GHz 3.30 enabled and 1.50 disabled. Each drawn block passes the kit's
DRC with no error and matches its schematic in LVS in its own
configuration (SIGNOFF PASS), with one row on the block alone: the core
draws 3.40 mW at tt, the switch leaks 0.74 uA at fast_hot and 85 C and
drops 3.43 mV at slow_cold, and the regulator holds vcc within 5.4 mV of vb.
Every layout script prints its DC paths against the kit's current limits
at 85 C, and none is over (most used: 87 %). With 200 mismatch samples
(`make mismatch`) every base-collector voltage holds its window at three
sigma at slow_cold and fast_hot, while the iref headroom at three sigma
(0.1446 V) is listed in signoff/pending. The mismatch and crossing runs,
the model's records and the rows not met are in the datasheet.

The pixel's rows come from the same clone (`signoff run signoff/pixel.toml
-j 2`, SIGNOFF PASS, and `signoff run signoff/lna_det.toml -j 2`, SIGNOFF
PASS), with every drawn block extracted. Responsivity and NEP are
referred to the power available at rfin.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Detector input reflection against 100 ohm with 10 fF, 130 to 150 GHz | at most -10 dB | -20.1 dB | -21.5 dB | -18.0 dB | met |
| Responsivity at 140 GHz, to vid_d - vid_s | at least 100 kV/W | 479 kV/W | 238 kV/W | 932 kV/W | met |
| NEP at 1 MHz | at most 0.6 pW/rtHz | 0.162 pW/rtHz | 0.334 pW/rtHz | 0.082 pW/rtHz | met |
| Video outputs against their settled drop, 100 ns after enable | at most 2 % | 0.005 % | 0.026 % | 0.002 % | met |
| Pixel supply current, disabled, 85 C | at most 2 uA | 0.45 uA | 0.10 uA | 1.82 uA | met |
| Detector current against the bench iref_det (detector alone) | within 2 % | -0.55 % | -0.93 % | -0.10 % | met |
| Pixel power, settled | reported | 3.59 mW | | | |
| Temperature resolution, one macro, 3.125 ms (estimate) | reported | 3.67 K | 7.04 K | 2.03 K | |

S21 and S11 of the extracted core at the three corners, from `make plots`:

![S-parameters](doc/img/sparameters.png)

## 3. Commands

The main job runs every testbench at the typical corner, prints each figure
and row verdict, and ends with a count of the rows met and missed; it fails
only when a bench gives no figure:

    make bench

The main job also runs the pixel's benches and the benches of the drawn
detector, switch and feed regulator alone at tt. The tests, as CI runs them (`make gds` and `make model`, then
`signoff run` on each configuration in signoff/, then `make resolution` on
the pixel's figures, then the project's own tests):

    make test

`.ci/run` installs what the tests use and calls `make test`. The design jobs
outside CI are `make gds` (draws the core, the switch, the feed regulator
and the detector into build/gds/, and prints the drawn distances and paths
and each block's current-density table), `make
extract`, `make stage-gain` (one stage's gains on
the schematic, doc/stage_gain.csv), `make cascade` (a first fit of the
networks on a cascade of the extracted stages), `make match` (fits the match
cells on the extracted netlist), `make feedback` (feedback embeddings of
stage 2 and their cascades, doc/feedback.csv), `make plots` and `make layout-png`
(doc/img/), `make crossings` (doc/crossings.csv, the macro's benches and
the pixel's responsivity and NEP), `make det-budget` (the detector alone on
its schematic, doc/det_budget.csv), `make pixel-video` (the pixel's full
video record at tt, doc/records/pixel_video.csv), `make mismatch`
(doc/mismatch.csv, 20 samples of gain and noise and 200 of power at tt,
and 200 bias samples at slow_cold and fast_hot), `make model` (compiles model/lna.va into
build/model/lna.osdi), and `make compression` and `make duty-cycle`, which
fit the model at every corner and write doc/records/.

## 4. Tools

The project needs ngspice 45, KLayout with the IHP SG13G2 kit under
`$PDK_ROOT`, OpenVAF, Python 3 with numpy, scipy and pytest (matplotlib for
the plots), and `signoff`, the sign-off command, which runs the kit's DRC,
Magic and Netgen itself. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending,
which lists each row not met and each part not built yet.

## 5. Files

| Folder | Contents |
|---|---|
| cells/ | lna_core, lna_switch, lna_feed (the collector feed regulator), lna_match_in, lna_match_12, lna_match_23, lna_match_out, and lna_top, which connects them and carries the drawn paths that extraction leaves out; lna_det, the detector, and pixel_top, the pixel |
| layout/ | lna_core.py, lna_switch.py, lna_feed.py and lna_det.py, the scripts that draw the core, the bias switch, the feed regulator and the detector, on the helpers and current limits of drawing.py; wiring.py, the input's wiring capacitance |
| benches/ | sp_on, sp_off, noise, wake, off, bias, kick, feed_loop and core_power testbenches; switch_leak and switch_drop for the switch alone, feed_alone for the regulator alone; det_s11, detect, video, pixel_off, det_bias, pixel_sp and det_current for the pixel and the detector; the shared harness, and the measurements in measure/ |
| signoff/ | lna.toml and lna_core.toml with their locked limits; lna_switch.toml, lna_feed.toml, pixel.toml and lna_det.toml with the project's own limits; and the pending list |
| model/ | lna.va, the Verilog-A model; fit.py, its fit; bench.py, the model bench; records.py, the compression and duty-cycle records; decks/, their testbenches |
| design/ | stage-gain job, cascade model, network fit, feedback embeddings, node table, crossings and mismatch jobs, plots, the detector budget, the temperature resolution and the pixel's video record |
| doc/ | datasheet, design review, design notes, attempt records, crossings and mismatch tables, model records, the pixel's video record, the detector budget and temperature resolution tables, stage-gain table and pictures |
| tests/ | tests of the measurements and design jobs, their cases, and the planted faults |
