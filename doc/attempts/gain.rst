=========================================
Gain rows: attempts and analysis
=========================================

1. Rows and outcome
===================

The specification asks for S21 of at least 15 dB at 140 GHz at typical
(gain_typ) and at least 12 dB from 130 to 150 GHz at every corner
(s21_band). Neither is met. Attempts 1 to 3 were made on the schematic with
estimated wire loads (5 fF on every RF node), each run with the netlist in
ngspice at the three corners of the locked limits, and reached 13.73 dB at
140 GHz at tt. Attempt 4 was made on the drawn and extracted core with the
drawn paths that the extraction leaves out carried in lna_top, and reaches
11.13 dB at tt, with a band minimum of 8.99 dB at tt and 5.30 dB at
slow_cold (``make test``, extracted core, the other blocks schematic). With
R_C2 lengthened afterwards for the vbc window, ``make test`` reads 11.10 dB,
8.96 dB and 5.28 dB, and these figures stand in signoff/pending.

2. Analysis
===========

The stage-gain table (``make stage-gain``, doc/stage_gain.csv, schematic)
gives one stage in place a maximum available gain of 8.6, 7.2 and 6.3 dB at
130, 140 and 150 GHz at tt, and 6.2, 5.3 and 4.6 dB at slow_cold. Three
stages therefore hold at most 21.7 dB at 140 GHz at tt and 13.8 dB at
150 GHz at slow_cold before any network. The table is made on the core's
schematic as it now stands, without wire loads; with the 5 fF estimate of
attempts 1 to 3 it read about 0.05 dB more, and before R_E was added, when
attempts 1 and 2 were made, 0.1 to 0.3 dB less.

At 140 GHz the stage wants a source of about 15 + j57 ohm and a load of
about 14 + j109 ohm (870 ohm in parallel with 126 pH). A stub that tunes the
collector with a Q of 15 has a parallel loss resistance of 1.7 to 2 kohm,
comparable with that load, so each interstage network loses 2 to 3 dB
whatever its topology. The base-side inductance loses about 1 dB more per
stage. A cascade of the measured stage S-parameters with lossless networks
reaches 20.7 dB at 140 GHz at tt, and the same search with Q = 15 reaches
14.3 dB (design/match_design.py on design/stage_ports.sp, plus the
extended search of attempt 2).

The slow_cold band edge has 13.8 dB of stage gain against four networks
that cost 6 to 8 dB, so s21_band at slow_cold is out of reach by a wide
margin in this architecture. gain_typ misses by about 1.3 dB.

3. Attempt 1: networks of the plan, fitted on the netlist
=========================================================

The four match cells as the plan gives them (DC block, series line, base
inductor and L_E at the input; stub, DC block and series line elsewhere),
grounded emitters, L_E free. Thirteen element values fitted by Nelder-Mead
on sp_on at tt, slow_cold and fast_hot (design/tune_match.py, 800
evaluations), from a start found by differential evolution on the cascade
model.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 140 GHz
     - S21, 130 to 150 GHz
     - S11, 130 to 150 GHz
   * - tt
     - 13.71 dB
     - 11.38 dB
     - -12.5 dB
   * - slow_cold
     - 9.19 dB
     - 6.88 dB
     - -15.2 dB
   * - fast_hot
     - 18.50 dB
     - 16.17 dB
     - -8.5 dB

4. Attempt 2: wider network topologies
======================================

The cascade model (measured stage S-parameters at 140 GHz, tt) was given
more freedom than the plan's networks: a free shunt cap_cmim at each end of
every series line, a free line impedance from 30 to 90 ohm, and a free
emitter inductance in every stage (5 to 60 pH). Differential evolution
(seed 1, 300 to 400 generations) put every added capacitor at its lower
bound and every emitter inductance at 5 pH, and the bound stayed at
14.3 dB. This wider search ran as a scratch variant of
design/match_design.py, which is not kept. The best of these networks, put into the cells and fitted again on
the netlist, gave 13.5 dB before and 13.7 dB after fitting at tt, as in
attempt 1. The topology is not what limits the gain.

5. Attempt 3: capacitive emitter degeneration
=============================================

Every stage and the replica got R_E of 20 ohm. In stages 2 and 3 it was
bypassed by a small cap_cmim C_E, whose reactance stays capacitive with the
5 pH ground and lifts the stage toward its maximum stable gain. C_E and the
networks were fitted together on the netlist.

.. list-table::
   :header-rows: 1

   * - Fit
     - C_E (stage 2, 3)
     - S21 at 140 GHz, tt
     - S21, band, tt
     - S21, band, slow_cold
     - S11, worst corner
   * - balanced (1000 evaluations)
     - 216 fF, 160 fF
     - 14.11 dB
     - 11.54 dB
     - 6.95 dB
     - -8.9 dB (fast_hot)
   * - gain at tt only (1000 evaluations)
     - fitted
     - 14.24 dB
     - 11.60 dB
     - 6.98 dB
     - -8.0 dB (fast_hot)

Even the gain-only fit misses 15 dB. The third review then showed that with
C_E near 150 fF stages 2 and 3 have a stability factor of 0.81 to 0.95
across the band at fast_hot, so the design was returned to a 1.5 pF C_E,
a plain RF short, and R_E kept only for its DC degeneration.

6. Attempt 4: networks fitted on the extracted core
===================================================

The core was drawn (layout/lna_core.py) and extracted with wire resistance.
The drawn paths that Magic leaves out are carried in lna_top: the base and
collector straps (4.7 pH and 2.4 ohm each), the emitter path (5.6 pH) and the
in-core vc strips (55 to 86 pH), all worked out from the drawing (design
notes, section 5). Each stub ends in its own RF short (cap_cmim) in its match
cell, after the review of the drawn core (design review, E1). The sixteen
element values of the four match cells were fitted by Nelder-Mead on sp_on
and noise at tt, slow_cold and fast_hot at once (design/tune_match.py), with
S21 at 140 GHz at tt as the objective and these constraints: S11 of -8 dB or
better at fast_hot and -7 dB everywhere, mu above 1, NF of 8 dB or less,
every series line at least as long as its drawn gap, L_E at least 10 pH with
the drawn emitter path, and the input block at 0.5 pF or less for the
wake-up. The stage current stays at 0.7 mA. Two fits from different starts
(the last cells, and a cascade of stage S-parameters from
design/match_design.py) ended at the same 11.28 dB. After R_C was raised to
centre vbc with mismatch (design notes 1.8) a shorter fit ended at 11.14 dB,
and the strap resistance as corrected later (design notes 5.3) takes 0.03 dB.
The table below gives the figures of ``make test`` with the fitted cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 140 GHz
     - S21, 130 to 150 GHz
     - S11, 130 to 150 GHz
     - NF at 140 GHz
   * - tt
     - 11.13 dB
     - 8.99 dB
     - -12.8 dB
     - 7.02 dB
   * - slow_cold
     - 7.21 dB
     - 5.30 dB
     - -13.5 dB
     - 7.57 dB
   * - fast_hot
     - 15.15 dB
     - 12.77 dB
     - -10.8 dB
     - 6.65 dB

The fit ends with the stubs' RF shorts at their upper bound (40 um, about
2.4 pF), the interstage lines at their drawn least (3.2 pH), L_E at its least
and the input block at 0.5 pF, so the gain is held by the drawn parasitics and
the Q of 15, not by the search. A cascade of the extracted stages
(design/match_design.py, attempt 4's own drawing) priced them at 140 GHz at
tt: 1 fF more on every base and collector costs 0.73 dB, 1 ohm more in every
base and collector strap 0.69 dB, and 1 pH more on every emitter ground
0.08 dB. Against the schematic's 13.73 dB, the drawn core holds 4.9 to
5.2 fF on each base and collector where 5 fF were assumed, but adds 2.4 ohm
in every strap, 2.2 ohm of cuts from each emitter to C_E, and the feed and
stub ground of the real drawing. The straps' resistance alone is worth about
1.5 dB: with it set to zero, sp_on read 11.72 dB against 10.27 dB at tt with
the same cells, in a scratch run made before the stubs got their own RF
shorts.

R_C2 was later lengthened from 3.95 um to 4.2 um to hold vbc2 in its window
with mismatch (design notes 1.8). With the same cells ``make test`` then
reads 11.10 dB at 140 GHz at tt and a band minimum of 8.96 dB at tt and
5.28 dB at slow_cold (extracted core).

7. The crossings
================

``make crossings`` (extracted core, doc/crossings.csv) runs sp_on at six
crossings of supply, temperature and kit corners outside the locked
corners. The band minimum misses 12 dB at five of them, for the reason of
section 2: the stages' own gain falls with slow HBTs, with cold, and most
with slow HBTs at 85 C, while the networks cost the same.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21, 130 to 150 GHz
     - S21 at 140 GHz
   * - slow_cold_high (ss, all wcs, 1.32 V, -20 C)
     - 6.24 dB
     - 8.17 dB
   * - fast_hot_low (ff, all bcs, 1.08 V, 85 C)
     - 11.41 dB
     - 13.76 dB
   * - hbt_wcs_hot_low (HBT wcs, 1.08 V, 85 C)
     - 1.35 dB
     - 2.87 dB
   * - hbt_wcs_hot_high (HBT wcs, 1.32 V, 85 C)
     - 3.16 dB
     - 4.71 dB
   * - passives_slow (ff, passives wcs, HBT bcs, 1.32 V, 85 C)
     - 12.15 dB
     - 14.69 dB
   * - passives_fast (ss, passives bcs, HBT wcs, 1.08 V, -20 C)
     - 5.55 dB
     - 7.21 dB

Each of attempts 1 to 4 fitted the networks at the locked corners, and none
of them could lift the stages' own gain, so these cases stand with the
band row, listed in signoff/pending.

8. What would close the rows
============================

The drawn and extracted core settles gain_typ at 11.1 dB at tt, 3.9 dB
short, after four attempts. The schematic's earlier forecast of 15.08 dB
with 2 fF wire loads did not hold, because the drawing needs about 5 fF on
each base and collector and a few ohm in each strap to reach TopMetal2 ports.
The row stays unmet and pending with its extracted figure. s21_band at
slow_cold stays out of reach as analysed in section 2, at 5.28 dB.

Each of the following changes the specification or the architecture and is
not taken here: inductors and lines with a Q well above 15 (the loss of the
stub sets the limit), a fourth stage (4.2 mW with its
replica share, over the power row), a cascode gain
cell with gm-boosting inductors as in the reference design at 200 GHz
("3.2-mW Ultra-Low-Power 173-207-GHz Amplifier With 130-nm SiGe HBTs
Operating in Saturation", section III-B), which the specification rules
out, or a regenerative gain cell whose stage stability is held at fast_hot
by design and shown by the kick bench.
