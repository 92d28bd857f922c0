=============
Design review
=============

1. Scope
========

The plan of the macro was reviewed five times, each time by readers who had
no part in it and got only the specification and the plan. The first review
found ten faults by hand calculation. The second found six cases, also by
reading. The third reviewed the plan as changed by this work (emitter
networks, emitter ports, segmented stability sweeps, iref headroom, bench
reference) and simulated single stages and the bias network on the kit's
models. The fourth reviewed the plan for the drawn core and the model. The
fifth reviewed the drawn core as built (section 6), with hand calculations,
the kit's stack and models, and short single-stage runs of its own. The
model as built was then reviewed apart from its writing, on its sources,
by reading and by runs on scratch copies (section 7). The design as built
was reviewed again on its bias, compression records and gain (section 8),
and the regulated collector feed that followed was reviewed before it was
adopted, by a reader who got only the specification and the changed plan
(section 9). The plan for the pixel was reviewed with the bias repair
(section 10). The regulated feed as built was reviewed with the gain lever
left (section 11), then the plan for the drawn switch and regulator
(section 12), and the re-centred bias before it was adopted (section 13).
Each fault below
keeps its failing case, its severity, the fix taken (or the reason for
none) and the bench, row or run that covers it. A row named in the last
column is a row of the sign-off configuration; "pending" means the part is
not built yet and the case stands in signoff/pending.

2. First review of the plan
===========================

The table below lists the faults of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - A1
     - rfout terminated twice in the .sp benches
     - A 50 ohm port across the 100 ohm, 10 fF detector reads S21 about 3 dB low
     - high
     - Port 2 is the detector (z0 = 100 ohm) with 10 fF across it, and nothing else is at rfout
     - sp_on and sp_off through benches/sp_fixture.spice
   * - A2
     - Interstage networks left Q1 and Q2 without a collector feed
     - DC block ahead of the stub leaves the collector open, and Q3 saturates
     - high
     - Stub to vcN, then DC block, then series line, in every network
     - bias (ic, vce and vbc of each stage at every corner), rows vbc1_window to vbc3_window
   * - A3
     - Two-unit stages at 6.7 mA/um2 cannot reach the gain rows
     - About 10 dB at 140 GHz at slow_cold against 12 dB
     - high
     - One unit per stage at 0.7 mA and a one-unit replica. The gain bound quoted for it did not hold (section 5).
     - make stage-gain, sp_on at every corner
   * - A4
     - Gain budgeted at 140 GHz only
     - The band edge at 150 GHz loses about 1.3 dB per stage at tt
     - high
     - Gain figures at 130, 140 and 150 GHz, band minimum printed
     - sp_on (s21_min_db), make stage-gain
   * - A5
     - Slow HBTs at 85 C were not among the crossings
     - hbt wcs at 85 C loses about 2.6 dB per stage against tt
     - high
     - Stage gain measured there at 1.08 V and 1.32 V, and the whole amplifier run there on the extracted core
     - make stage-gain; make crossings (doc/crossings.csv)
   * - A6
     - Mismatch used up the power margin
     - One part in eight above 4 mW at typical
     - medium
     - Nominal 3.3 mW, and R_E of 20 ohm in every stage and the replica
     - wake (pdc_mw), bias with 20 samples (ic1_mismatch to ic3_mismatch)
   * - A7
     - The drawn core's configuration had no lock and a vacuous row
     - A core bench without collector feeds measures only iref
     - medium
     - Core limits locked with the drawing step, and its power bench feeds each collector through its stub (see C5)
     - signoff/lna_core.toml with its locked limits, core_power
   * - A8
     - One circuit fault short
     - The specification asks for two faults in circuits
     - low
     - Two circuit slips are planted: one in lna_switch (it replaced the lna_core slip, see D3) and a decimal slip in the first interstage stub, which moves the model's S21 from 11.10 dB to -16.32 dB at tt
     - faults switch_width_slip (iref_headroom) and stub_length_slip (nf_140)
   * - A9
     - Later-stage noise underestimated
     - Stages 2 and 3 add 1.5 to 1.9 dB, not 0.7 dB
     - low
     - Noise budget from the cascade with measured gains
     - noise at every corner
   * - A10
     - Emitter inductor resistance not copied in the replica
     - About 2 ohm of L_E loss lowers stage 1's current by 6 %
     - low
     - L_E is now 10 pH (0.6 ohm), against 20 ohm of R_E copied into the replica
     - bias (ic1 against ic2 and ic3)

3. Second review of the plan
============================

The table below lists the cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - B1
     - The mu rows can pass while an interstage loop oscillates
     - A stage with an input reflection above 1 facing stage 1 in phase oscillates, while the .sp run still solves and prints mu above 1
     - high
     - An impulse of current into each base with both ports terminated, and the ratio of the late to the early peak response. A coupling capacitor planted from c2 to b1 gave mu below 0 and a ratio of 0.75; the design gives 0.016 at tt.
     - kick at every corner, row kick_decay; modes below 1 GHz in wake
   * - B2
     - Fixed series resistors overdamp the networks in the mu sweep
     - A 100 pH inductor has a Q of 2.1 at 20 GHz
     - medium
     - Five more sweeps with R set for a Q of 15 at each segment's lower edge, and mu_min the least of all
     - sp_on, sp_off (benches/mu_segments.spice)
   * - B3
     - Ground inductance of the stage 2 and 3 emitters is in no netlist
     - 5 pH adds about 6 ohm to the input resistance and costs about 0.8 dB
     - medium
     - Ports e2 and e3, each returned to vss in lna_top through the drawn emitter path (5.6 pH, design notes 5.1). A sweep from 0 to 10 pH was run (section 8).
     - every bench through lna_top; tests/test_drawn_paths.py
   * - B4
     - The iref headroom budget leaves out the series PMOS switch
     - A 50 ohm switch leaves 0.13 V at slow_cold
     - medium
     - Series switch 500 um by 0.2 um (6 mV at slow_cold), headroom printed and held
     - bias, row iref_headroom at every corner
   * - B5
     - Power-down fails if the iref source is not powered from the macro's vdd
     - A source on a higher rail lifts iref above vdd when disabled
     - medium
     - The pin table states that the source must be powered from vdd, never drive the pin above it, and that the pin rises to vdd when disabled
     - README pin table (a rule, no bench)
   * - B6
     - The Verilog-A model keeps amplifying when disabled
     - With en low for 90 % of a record the model still gives 15 dB
     - medium
     - The model's gain, supply current and noise all follow one bias state that en drives through a first-order lag. With en low its S21 at 140 GHz is under -180 dB and its output noise is the output network's own thermal noise
     - tests/test_model_disabled.py; model bench (s21_off_db, onoise_off_nv) at every corner; make duty-cycle

4. Review of the changed plan
=============================

The table below lists the faults found in the plan as changed by this work.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - The bench reference mirror makes the wake row fail
     - A 1:1 mirror of 4800 um by 3 um recovers its gate in 18 ns after the enable edge, and wake prints 2.5 % at every corner
     - high
     - Master four times the output (1600 um by 1 um), so the gate recovers in a few ns
     - wake at every corner
   * - C2
     - A small C_E leaves stages 2 and 3 potentially unstable in band
     - Stage K of 0.81 to 0.95 from 130 to 150 GHz at fast_hot with C_E = 150 fF
     - high
     - C_E is 1.5 pF in every stage, a plain RF short, and the 0.4 dB it gave is not taken
     - kick and sp_on at every corner
   * - C3
     - The 5 pH emitter ground is an unverified guess
     - Stage K at 140 GHz falls about 0.01 per pH
     - medium
     - Sensitivity run from 0 to 10 pH (section 8). The drawn emitter path is 5.6 pH, worked out from the drawing and kept in lna_top.
     - layout/lna_core.py (make gds), tests/test_drawn_paths.py
   * - C4
     - The segmented sweeps still added damping
     - Q fell to 8.7 near each segment's lower edge with fq at the centre
     - medium
     - fq at each segment's lower edge, so Q is 15 or more everywhere
     - sp_on, sp_off
   * - C5
     - A core-only power bench cannot fail
     - With the emitters unreturned it prints the replica's 0.84 mW
     - medium
     - benches/core_power.sp returns each emitter through its planned element, feeds each collector through its stub's DC resistance and vb from the bench reference
     - core_power in signoff/lna_core.toml (core_power_typ)
   * - C6
     - The bench mirror is short of the headroom rule
     - At slow_cold it delivers about 6 % less than PTAT with 0.16 V across it
     - low
     - The bias bench prints iref_ua, and the shortfall is stated in the design notes. It makes slow_cold pessimistic.
     - bias (iref_ua)

5. Review of the plan for the drawn core
========================================

The table below lists the faults found when the plan for the drawn core and
the model was reviewed, with the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - D1
     - The gain bound of the plan did not hold
     - The stage's own MAG and four Q = 15 networks give 13.7 dB at 140 GHz at tt and 6.9 dB at the slow_cold band edge, against 19.7 dB bounded
     - high
     - gain_typ decided on the extracted core (attempt 4); s21_band at slow_cold out of reach by the stages' own gain
     - make stage-gain, sp_on at every corner on the extracted core, doc/attempts/gain.rst (attempt 4)
   * - D2
     - Base-collector coupling in the drawing adds to Cbc
     - Each 0.3 fF costs about a fifth of a dB a stage through the Miller effect
     - medium
     - Base and collector leave each HBT on opposite sides; the drawing gives 0.19 fF a stage
     - sp_on on the extracted core; design notes, section 5.2 (design/node_caps.py)
   * - D3
     - The planted lna_core fault stops working once the core is drawn
     - With the layout key the benches simulate the extraction, so a patch to cells/lna_core.spice leaves vbc2 near +0.02 V and is not caught
     - high
     - The circuit slip is planted in lna_switch (switch_width_slip, caught by iref_headroom at slow_cold); the layout slip patches layout/lna_core.py with build = "make -B gds" (rb_head_cut_missing, caught by lvs); the model slip patches model/lna.va with build = "make model", and the model bench compiles lna.va in each run besides (model_pole_hertz, caught by model_s21)
     - faults check of signoff/lna.toml and signoff/lna_core.toml
   * - D4
     - The match cells' lines cannot bridge the drawn port gaps
     - Lines of 2 pH against gaps of 27 to 61 um in the plan's first floor plan
     - high
     - One row in signal order with every port on the top edge (c to b 8 um); the script prints every gap, and the fits hold each line and stub at least that long
     - build/gds/lna_core.distances (make gds), tests/test_drawn_paths.py, design/tune_match.py bounds
   * - D5
     - Raising the stage current to 0.78 mA breaks the power and headroom rules
     - Three of 20 samples over 4 mW and half under 0.15 V of iref headroom at slow_cold
     - medium
     - The current stays at 0.7 mA and is not a gain lever
     - make mismatch (doc/mismatch.csv: power and headroom spread)
   * - D6
     - A fit that puts tt first breaks s11_band at fast_hot
     - Tt-first refits read -6.5 to -6.9 dB at fast_hot
     - medium
     - The fit runs the three corners at once with S11 of -8 dB or better at fast_hot, -7 dB elsewhere, mu above 1 and NF within 8 dB as constraints
     - design/tune_match.py; sp_on at every corner in CI

6. Review of the drawn core
===========================

The table below lists the faults found in the plan of the drawn core, as the
layout was first built: every port on the top edge, C_C in a band behind the
row fed by 105 um strips from the vc ports, one TopMetal2 vss plane, and the
drawn paths carried in lna_top.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - E1
     - The in-core vc strip is far more than the 42 pH allowed for it
     - With its return in the vss plane 24 to 56 um away, the strip's loop is 80 to 110 pH, not 0.4 pH per um; the fitted stubs (66 to 73 pH) are shorter than the strip alone, so they cannot be built, and 48 to 75 pH more in one stub cut a two-stage slice by 1.7 to 2.6 dB
     - high
     - Each stub ends in its own RF short (cap_cmim, wdec) in its match cell, grounded with the network. The strip and C_C carry only the feed: lna_top holds each strip at its loop inductance (56 to 88 pH, printed by the layout script), and an 18 ohm rsil in the match cell damps the feed's resonance near 25 GHz. R_C is 490 ohm, so the feed still drops 0.36 V.
     - sp_on and sp_off (mu from 1 to 300 GHz) and kick at every corner; tests/test_drawn_paths.py (lvc1 to lvc3)
   * - E2
     - Every RF bypass returned through one shared vss path
     - About 51 pH shared by C_C1 to C_C3 took mu of a two-stage slice from above 1 to 0.90 at 25 pH and 0.62 at 50 pH, both at 134 GHz
     - high
     - With E1 the stubs' RF current no longer flows in the core's plane, which now carries only the feeds and vb and vdd bypass; a second vss pad joins the plane at the right end. The match cells, the e ports and the benches share one ground, the top-metal ground around the core, ideal in the benches.
     - sp_on and sp_off with 25 pH and 50 pH between the core's vss port and ground (section 8)
   * - E3
     - Resistance of the emitter stack and of the replica's return left out of the extraction
     - Stage current falls 1 % per ohm of unbalanced emitter resistance
     - medium
     - The extraction does carry the emitter stack (2.2 ohm from the emitter to the C_E plate, design notes 5.1), and lna_top carries the base and collector straps. The replica's return, on vss, is drawn like a stage's but is not extracted, so the extracted stages run about 1 % below the replica. The Q = 15 loss of L_E (0.6 ohm at DC) lowers stage 1 by about 0.6 %. Both are accepted.
     - bias (ic1_ua to ic3_ua against iref_ua) at every corner
   * - E4
     - R_C redrawn 2 um wide was not the same resistance
     - 2 um by 3.4 um is 474 ohm against 507 ohm, which moves vbc 22 to 25 mV toward reverse, about -0.12 V at fast_hot where the window ends at -0.15 V
     - low
     - R_C is 2 um by 3.95 um (548 ohm); with the 18 ohm feed rsil the feed drops 0.39 V, 40 mV more than first planned, because make mismatch read vbc2 down to -0.188 V at fast_hot with 507 ohm. vbc2 still reached -0.157 V, so R_C2 alone is 4.2 um (design notes 1.8). The window is kept.
     - bias at every corner; make mismatch (vbc at tt, slow_cold and fast_hot, doc/mismatch.csv)

7. Review of the model
======================

The table below lists the faults found when the model, its fit, its bench,
its records and their tests were read and run on scratch copies, with the
fix taken and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - F1
     - The records used a model whose bench had missed
     - With the pole slip applied, signoff sim printed a 55 dB error and exited 1, and the records still took the fitted card
     - medium
     - model/records.py fails a corner when the model bench exits non-zero, and writes the failure into the record
     - make compression, make duty-cycle
   * - F2
     - The duty-cycle record read the output 0.7 dB low
     - 16 trapezoidal steps a carrier cycle gave -29.68 dBm enabled against -28.90 dBm from the model's AC gain at tt
     - medium
     - 32 steps a cycle, which leaves 0.26 dB to 0.29 dB, and the record prints the AC figure beside the transient one
     - make duty-cycle (output_on_dbm and output_ac_dbm)
   * - F3
     - The model leaves out the disabled macro's feedthrough and port impedances
     - With en low the transistors give S21 of -30.9 dB, S11 of -4.5 dB and S22 of -9.6 dB at 140 GHz at tt; the model gives -197 dB, -17.7 dB and -21.4 dB
     - medium
     - Kept: the model gives no gain when disabled, as planned. The datasheet states what it leaves out and what the macro would pass in the duty-cycle record.
     - datasheet, sections 8.3 and 9.2
   * - F4
     - Only the magnitude of S21 was compared
     - A model with its output inverted kept s21_error_db at 0.001 dB
     - medium
     - The model bench also prints the largest phase error of S21 and the largest S11 and S22 errors from 130 to 150 GHz, and the model test compares complex S21
     - model bench; tests/test_model_disabled.py
   * - F5
     - Tests passed with the code broken
     - An inverted output, a negated port term, a doubled r_iref, a doubled limiter input, idd_on with the reference current added, a power scale slip in the sweep, and the output resistor's noise at 290 K all passed
     - medium
     - Complex S21, the iref current enabled and disabled, noise at 85 C, the sweep on known sines, and the bench's fit on synthetic transistor runs are now tested
     - tests/test_model_disabled.py, tests/test_model_records.py, tests/test_model_bench.py
   * - F6
     - A misspelt model parameter was ignored
     - A card with r_ref ran on the default r_iref and the bench passed
     - low
     - "unrecognized parameter" in an ngspice log fails the bench
     - model bench
   * - F7
     - Gain expansion gave a meaningless limit
     - Gain ratios of 1.01 to 1.05 returned v_sat of 2272 V
     - low
     - The compression fit fails when its result sits on a bound
     - tests/test_model_fit.py
   * - F8
     - The stub fault's note was out of date
     - It gave 11.13 dB and 11.12 dB before the slip, from before R_C2 changed
     - low
     - The note gives the figures of the current core
     - tests/faults/stub_length_slip.patch

8. Review of the design as built, bias and drawing
==================================================

The design as built, drawn core and model included, was reviewed by reading
and by single-bench runs on scratch copies, with 200-sample bias runs,
settled compression transients and a cascade bound over stage size and
current. The table below lists its findings on the bias, the compression
records and the gain, with the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - G1
     - The bias rows at slow_cold were met only because the bench reference delivered 7 % less than the pin specifies
     - The bench mirror gave 550 uA at slow_cold against 590 uA; with an exact PTAT source iref_headroom read 0.147 V against 0.15 V and vbc reached 0.327 V in 20 samples
     - high
     - The bench reference holds its master's drain at the pin voltage and delivers the specified current within 0.005 %; the bias was redesigned for it (G2, G5)
     - bias bench (iref_ua, row iref_delivered) at every corner; make crossings
   * - G2
     - The base-collector window was fitted to one 20-sample draw and cannot hold three sigma with vbc following the supply
     - Over 200 samples vbc spread with a sigma of 0.043 V, and the corners' means lie 0.22 V apart, so mean plus and minus three sigma left the 0.45 V window at both corners
     - medium
     - The three R_C are equal (57 ohm rsil) and fed from vcc, which the new regulator lna_feed holds at vb, so vbc no longer follows the supply and its sigma is the stage current's mismatch on 75 ohm
     - make mismatch (200 samples at slow_cold and fast_hot, doc/mismatch.csv); rows vbc1_window to vbc3_window, feed_phase_margin
   * - G3
     - The compression figures were read before the bias had settled under drive
     - The transistor decks read cycles 50 to 60, while the collector feeds settled over about 2.2 ns; the input 1 dB point at tt read -21.2 dBm unsettled and about -21.7 dBm settled
     - low
     - Both transistor compression decks read after 1540 cycles, which leaves under 0.006 dB at tt and slow_cold with the regulated feed; the limiter is fitted on the two levels around the 1 dB point
     - model bench; make compression (doc/records/compression.csv)
   * - G4
     - No stage size or current within 4 mW reaches 15 dB
     - A Q = 15 cascade bound gave 12.0 dB at 140 GHz at tt for one unit at 0.7 mA with the drawn straps, and less for larger stages
     - analysis
     - gain_typ and s21_band are locked as out of reach with one record per attempt; the straps were redrawn for less node capacitance as attempt 5
     - doc/attempts/gain_1.rst to gain_5.rst; sp_on at every corner
   * - G5
     - The bench reference could not deliver the specified current even when widened
     - The harness mirror at 0.93 V at slow_cold gave 549.8 uA against 590.4 uA, because its master sat at its gate voltage
     - high
     - As G1; the bias bench prints iref_ua and its error against 0.7 mA x T / 300.15 K, held within 1 % as a row
     - bias bench (row iref_delivered) at every corner and crossing

9. Review of the regulated collector feed
=========================================

The change of G2 (lna_feed, vcc, equal R_C, the loop bench) was reviewed
before it was adopted, by a reader who got only the specification and the
changed plan and who ran single benches on the schematic core, operating
points at eleven conditions, 200-sample operating points, loop gain on the
real load at eight conditions and the planted fault. The table below lists
the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - H1
     - Wake-up missed the 2 % row at ss, 1.32 V and -20 C
     - settle_error_pct read 2.15 %, because the bias resistor gave 3 to 8 uA instead of 10 uA and the tail current slewed o1 too slowly
     - high
     - Bias resistor shortened to 20 um and compensation capacitor widened to 20 um square; that condition is kept as a row
     - row wake_settle_high_supply
   * - H2
     - The model bench no longer ran
     - Its cell list lacked lna_feed, so transistor_sp stopped with an unknown subcircuit and model_s21 was not measured
     - high
     - lna_feed added to the model bench's cells
     - row model_s21 at every corner
   * - H3
     - The drawn core and the core power bench were not updated
     - layout/lna_core.py still drew R_C as rppd from vdd with no vcc port, and core_power.sp instantiated lna_core with 15 nodes
     - high
     - R_C drawn as 1 um by 7 um rsil from a vcc rail and port; core_power ties vcc to vdd
     - lvs and drc of lna_core; row core_power_typ
   * - H4
     - The loop bench did not load the regulator as the macro does
     - With 25 ohm collector feeds the bench read 59 degrees at fast_hot, against 50 degrees on the macro's own match cells, stubs and grid
     - medium
     - The loop is broken inside the whole macro (lna_top_open brings out the sense input) and the least margin over every unity crossing to 300 GHz is taken
     - row feed_phase_margin

10. Review of the plan for the pixel
====================================

The plan for the pixel (the macro followed by a drawn square-law detector
that shares its bias and power-down scheme) was reviewed with the bias
repair by one reader, who read the changed plan against the specification
with hand calculations and short runs of the kit's models.
The table below lists the faults that concern the pixel and the bench
reference that feeds it, with the fix taken and the row or run that covers
each. The runs named are ``signoff run signoff/pixel.toml`` and ``signoff
run signoff/lna_det.toml``, on the extracted core and detector.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - I1
     - The detector budget used the low-frequency square law
     - A 3 ns transient at tt across an ideal 100 ohm gave 0.909 uA of rectified current where the formula gave 1.296 uA, because rbx, rbi, rbp and re are not small against R_T and 1/gm; the planned NEP row failed at slow_cold and by three to five times at the slow-HBT hot crossing
     - high
     - The detector was budgeted from its own kit runs at tt, slow_cold, fast_hot and the slow-HBT hot crossing before it was drawn, and R_L was raised to 10 kohm for margin; the pixel reads at least 237 kV/W and at most 0.34 pW per root hertz at the three corners, and the slow-HBT hot crossing is recorded (68 kV/W, 1.29 pW per root hertz) and listed in signoff/pending
     - make det-budget (doc/det_budget.csv); rows responsivity and nep_1m at every corner; make crossings
   * - I2
     - The input-reflection bench measured against 100 ohm, not the load its row names
     - An exact 100 ohm with 10 fF reads -7.9 dB at 140 GHz against a plain 100 ohm port and would fail a -10 dB row
     - high
     - det_s11 turns S11 into the input impedance and judges it against 100 ohm in parallel with 10 fF with power waves (benches/measure/pwave.spice, tested on exact loads); pixel_sp gives the macro's transducer gain into the extracted detector input
     - row det_s11_band at every corner; tests/test_pixel_measures.py; row macro_gain_into_detector
   * - I3
     - The bench reference still could not deliver the specified current
     - The harness mirror held at 0.93 V at slow_cold gave 549.8 uA against 590.4 uA, because its master sat at its gate voltage
     - high
     - The bench master's drain is held at the pin voltage (G5), and the same bench reference, given its current, feeds iref_det; det_bias prints iref_det_ua and its error against 50 uA x T / 300.15 K
     - rows iref_delivered (signoff/lna.toml) and iref_det_delivered at every corner
   * - I4
     - A schematic fault in lna_det would reach no pixel row
     - pixel.toml simulates the extracted detector, so a patch to cells/lna_det.spice changes no figure
     - medium
     - The fault rt_length_slip patches layout/lna_det.py (R_T drawn 1 um long) with make -B build/gds/lna_det.gds as its build key; on a patched copy det_s11 reads -4.8 dB at every corner
     - faults check of signoff/pixel.toml (spec:det_s11_band)
   * - I5
     - The planned responsivity transient would take most of the CI time
     - A 44 ns record at 2.6 s per ns takes 114 s a run, 11.4 minutes for on and off runs at three corners
     - medium
     - detect starts from the settled enabled operating point, prints the drift over its dark record, and reads the mean collector currents of both detectors over the last 100 cycles of each of two 1.5 ns records, times the extracted R_L; the full video record is make pixel-video
     - row responsivity (about 55 s a corner); doc/records/pixel_video.csv

11. Review of the regulated feed as built
==========================================

The design as built with the collector feed regulator and the redrawn
straps was reviewed by reading its netlists, benches and results and by
single-bench runs on scratch copies (operating points at the three
corners, a supply ramp with en high, en pulses of 2 to 20 ns, a 100 uA load
step on vcc, 20 mismatch samples of the loop), and by a measurement of what
reactive feedback around stages 2 and 3 could give. The table below lists
the faults found and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - J1
     - The iref headroom row passed by less than a millivolt
     - At slow_cold the bias bench read 0.1508 V against 0.15 V, with the route from the iref pin through the series switch to vb in no netlist; 1.3 ohm there made the row read 0.14999 V
     - high
     - R_E of every stage and the replica cut from 20 ohm to 6 ohm (section 13), the switch drawn with its route from the iref pin to vb and extracted, and 0.5 ohm kept in lna_top for the wire on to the core; the row reads 0.1582 V at slow_cold (attempt 5 of doc/attempts/iref_headroom.rst)
     - row iref_headroom at every corner; make crossings
   * - J2
     - The documents named no run
     - README section 2 and the datasheet's sections 5 and 8 gave their figures for a placeholder commit
     - medium
     - Every table names the commit and the command of the run that made it
     - reading README and datasheet
   * - J3
     - mu was read where the DC blocks reflect everything
     - The least mu from 1 to 300 GHz read 1.000036 to 1.000044 at every corner at the sweep's low end, where mu tends to 1 for any passive two-port
     - low
     - The locked rows stay; sp_on and sp_off also print mu_band_min, the least mu where both abs(S11) and abs(S22) are under 0.9, and its frequency, and the datasheet reports it as the stability margin
     - sp_on and sp_off at every corner; tests/test_measures.py
   * - J4
     - No current-density check on the drawn core
     - R_C's heads were one 0.86 um Cont bar each, three contacts, against 1.16 mA a stage at fast_hot and three sigma: 129 % of the kit's 0.3 mA a contact
     - medium
     - Every layout script prints its DC paths against the limits of the SG13G2 Process Specification, section 2.15, and stops the build when one is over; R_C is 2 um by 15.15 um rsil with six contacts a head (64 %)
     - the tables of make gds (build/gds/\*.density)
   * - J5
     - Reactive feedback around stages 2 and 3 does not reach 15 dB with realizable elements
     - Stage 2 in place has a MAG of 6.1 dB and a Gmax of 12.6 dB at 140 GHz at tt; the only embedding found over 15 dB needs an 857 pH base-collector inductor
     - analysis
     - None; the gain lock stands, with the project's own feedback analysis
     - doc/attempts/gain.rst, section 6 (make feedback, doc/feedback.csv)

12. Review of the plan for the drawn bias blocks
================================================

One reader reviewed the changed plan for the drawn switch and regulator,
the views and the power mode against the specification and the project as
built, with ngspice's source for the noise analysis. The faults that
concern the drawn blocks are below. The two that concern the Touchstone
views belong to the views, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - K1
     - The switch and regulator faults would stop reaching their rows once drawn
     - With layout keys every bench simulates the extracted blocks, so a patch to the schematic alone either breaks LVS (a crash, no catch) or leaves iref_headroom and feed_phase_margin passing
     - high
     - Each patch changes the layout script and the schematic alike and names the make target that redraws its block as its build key; a base-inductor slip in the input network is the second circuit fault
     - faults check of signoff/lna.toml, lna_switch.toml and lna_feed.toml
   * - K2
     - A sense tap drawn inside lna_feed would short the loop break
     - A tap at the pass device's drain rail makes vs and vcc one net, so LVS fails and feed_phase_margin can no longer be measured
     - high
     - vs keeps its own wire and pin in layout/lna_feed.py, and lna_top makes the Kelvin tap at the core's vcc port
     - lvs of signoff/lna_feed.toml; row feed_phase_margin
   * - K3
     - A power mode above 0.7 mA would break the headroom and the current density
     - At slow_cold 0.85 mA at 27 C raises the iref pin by about 12 mV, and at fast_hot the stages would carry 1.36 mA at three sigma; even 0.7 mA gives 1.11 mA at three sigma, which the density tables had not counted
     - medium
     - The density tables take the stage current at fast_hot and three sigma from make mismatch; the power mode, not built yet, will go down from 0.7 mA only
     - the tables of make gds

13. Review of the re-centred bias
=================================

The change of J1 (R_E from 20 ohm to 6 ohm, a route budget in lna_top, the
density tables) was reviewed before it was adopted by one reader who got
only the specification and the changed plan. The reader ran the bias,
wake, sp_on, noise and kick benches on scratch copies of the extracted core
with 20 ohm and 6 ohm, 200-sample bias runs at slow_cold and fast_hot and
20-sample wake runs at tt, on the same seeds. The table below lists the
faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 22 28 7 22 16

   * - No.
     - Fault
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - L1
     - R_C's contacts could not carry a stage at three sigma
     - The same case as J4: 1.126 mA in the worst of 200 samples at fast_hot is 125 % of the contact limit, and even the nominal 0.82 mA is 91 %
     - medium
     - R_C 2 um by 15.15 um (J4)
     - the core's density table
   * - L2
     - Removing the route budget would leave the wire between the switch and the core in no netlist
     - lna_top is never drawn, and 4.6 ohm between the switch's vb pin and the core's vb port would use up the 2.7 mV of margin over 0.155 V
     - low
     - lna_top keeps 0.5 ohm for that wire, and the switch's extraction covers the rest of the route
     - row iref_headroom
   * - L3
     - The power spread at two sigma was judged on 20 samples
     - On the same seeds 20 wake samples at tt gave a mean plus two sigma of 4.11 mW with 6 ohm, against 3.84 mW estimated from 200 bias samples before the change and 3.90 mW after
     - low
     - make mismatch takes 200 samples of the settled power at tt, and the datasheet states their mean plus two sigma and the count over 4 mW
     - make mismatch (doc/mismatch.csv)

14. Runs made for the reviews
=============================

The stage-gain table (doc/stage_gain.csv, from ``make stage-gain``, schematic)
gives the maximum available gain of one stage in place at 7.2 dB at 140 GHz at
tt and 5.3 dB at slow_cold. The gain bound of the first plan (19.7 dB for
three stages) assumed much lower network loss. With a Q of 15 the stub at
each collector has a parallel loss resistance close to the optimum collector
load, so each interstage network costs 2 to 3 dB, and the three-stage S21 at
140 GHz at tt stays near 14 dB with the planned 5 fF wire loads
(doc/attempts/gain.rst).

The emitter ground of stages 2 and 3 was swept in sp_on and kick at tt and
fast_hot (schematic). S21 at 140 GHz at tt is 14.13, 13.90, 13.67 and
13.19 dB for 0, 2.5, 5 and 10 pH, and 19.19, 18.83, 18.46 and 17.73 dB at
fast_hot. mu_min stays above 1 and kick_decay below 0.017 at every point,
so the amplifier stays stable over that range and the estimate moves the
gain by about 0.1 dB per pH.

For E2 the final design was run with 25 pH and then 50 pH between the core's
vss port and the ground of the match cells and benches (a scratch copy of
lna_top, extracted core, sp_on, sp_off and kick at the three corners). mu
stays at 1.000015 to 1.000016 enabled and disabled at every corner in both
cases, as without the inductance, and kick_decay is 0.014, 0.017 and 0.010
at tt, slow_cold and fast_hot. S21 at 140 GHz at tt reads 11.47 dB with
25 pH and 11.43 dB with 50 pH, against 11.13 dB with none.
