=========================================
Gain rows: attempts and analysis
=========================================

1. Rows and outcome
===================

The specification asks for S21 of at least 15 dB at 140 GHz at typical
(gain_typ) and at least 12 dB from 130 to 150 GHz at every corner
(s21_band). Neither is met by the schematic. Three attempts are recorded
below, each run with the netlist in ngspice at the three corners of the
locked limits (sp_on, schematic, wire loads and 5 pH emitter grounds
included). The design as built, with R_E bypassed by 1.5 pF in every stage,
L_E of 10 pH, a 0.5 pF input block and networks fitted again, gives
13.73 dB at 140 GHz at tt, and a band minimum of 11.37 dB at tt and 6.89 dB
at slow_cold (``make test``, schematic). These figures stand in
signoff/pending.

2. Analysis
===========

The stage-gain table (``make stage-gain``, doc/stage_gain.csv, schematic)
gives one stage in place a maximum available gain of 8.7, 7.3 and 6.4 dB at
130, 140 and 150 GHz at tt, and 6.2, 5.4 and 4.6 dB at slow_cold. Three
stages therefore hold at most 21.8 dB at 140 GHz at tt and 13.9 dB at
150 GHz at slow_cold before any network. The table was 0.1 to 0.3 dB lower
before R_E was added, when attempts 1 and 2 were made.

At 140 GHz the stage wants a source of about 15 + j57 ohm and a load of
about 14 + j109 ohm (870 ohm in parallel with 126 pH). A stub that tunes the
collector with a Q of 15 has a parallel loss resistance of 1.7 to 2 kohm,
comparable with that load, so each interstage network loses 2 to 3 dB
whatever its topology. The base-side inductance loses about 1 dB more per
stage. A cascade of the measured stage S-parameters with lossless networks
reaches 20.7 dB at 140 GHz at tt, and the same search with Q = 15 reaches
14.3 dB (design/match_design.py on design/stage_ports.sp, plus the
extended search of attempt 2).

The slow_cold band edge has 13.9 dB of stage gain against four networks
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

6. What would close the rows
============================

The planned wire load of 5 fF on every RF node is more than half of a
collector's 8.5 fF, and the stub that tunes it sets the loss. With 2 fF on
the RF nodes and the networks fitted again for gain at tt (design/tune_match.py,
400 evaluations, a scratch copy of the schematic), S21 at 140 GHz reaches
15.08 dB at tt, with S11 of -14.3 dB, while the band minimum stays at
12.9 dB at tt and 8.6 dB at slow_cold. The drawn and extracted core decides
which figure holds, so gain_typ stays open until then, and s21_band at
slow_cold stays out of reach either way.

Each of the following changes the specification or the architecture and is
not taken here: inductors and lines with a Q well above 15 (the loss of the
stub sets the limit), a fourth stage (4.2 mW with its
replica share, over the power row), a cascode gain
cell with gm-boosting inductors as in the reference design at 200 GHz
("3.2-mW Ultra-Low-Power 173-207-GHz Amplifier With 130-nm SiGe HBTs
Operating in Saturation", section III-B), which the specification rules
out, or a regenerative gain cell whose stage stability is held at fast_hot
by design and shown by the kick bench.
