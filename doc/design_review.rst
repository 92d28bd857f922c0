=============
Design review
=============

1. Scope
========

The plan of the macro was reviewed three times, each time by readers who had
no part in it and got only the specification and the plan. The first review
found ten faults by hand calculation. The second found six cases, also by
reading. The third reviewed the plan as changed by this work (emitter
networks, emitter ports, segmented stability sweeps, iref headroom, bench
reference) and simulated single stages and the bias network on the kit's
models. Each fault below keeps its failing case, its severity, the fix taken
(or the reason for none) and the bench, row or run that covers it. A row
named in the last column is a row of the sign-off configuration; "pending"
means the part is not built yet and the case stands in signoff/pending.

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
     - Stage gain measured there at 1.08 V and 1.32 V. The whole-amplifier crossings are not run yet.
     - make stage-gain; crossings pending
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
     - pending (layout)
   * - A8
     - One circuit fault short
     - The specification asks for two faults in circuits
     - low
     - A slip in lna_core is planted now. The match-cell slip that moves the model's S21 comes with the model.
     - fault rc2_length_slip; match-cell fault pending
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
     - Ports e2 and e3, each returned to vss through 5 pH in lna_top. A sweep from 0 to 10 pH was run (section 5). The drawn core will replace the estimate.
     - every bench through lna_top; layout pending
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
     - Not built yet. The model's gain and noise must follow its settled bias state, and its bench must show the output off with en low.
     - pending (model)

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
     - Sensitivity run from 0 to 10 pH (section 5). The via stack is drawn inside the core in the layout step.
     - layout pending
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
     - Its bench must return each emitter through its planned element, feed vb from the bench reference, and hold ic1 to ic3
     - pending (layout)
   * - C6
     - The bench mirror is short of the headroom rule
     - At slow_cold it delivers about 6 % less than PTAT with 0.16 V across it
     - low
     - The bias bench prints iref_ua, and the shortfall is stated in the design notes. It makes slow_cold pessimistic.
     - bias (iref_ua)

5. Runs made for the review
===========================

The stage-gain table (doc/stage_gain.csv, from ``make stage-gain``, schematic)
gives the maximum available gain of one stage in place at 7.3 dB at 140 GHz at
tt and 5.4 dB at slow_cold. The gain bound of the first plan (19.7 dB for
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
