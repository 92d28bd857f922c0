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
drawn paths that the extraction leaves out carried in lna_top, and reached
11.13 dB at tt. Attempt 5 redrew the straps for less node capacitance and
fitted the networks again, and with the regulated collector feed reaches
12.45 dB at tt, with a band minimum of 10.30 dB at tt and 7.08 dB at
slow_cold (extracted core, the other blocks schematic). These figures stand
in signoff/pending.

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

3. Attempts
===========

Each attempt has its own record, with its setup, command and figures. The
table below sums them up.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Record
     - Netlist
     - S21 at 140 GHz, tt
     - S21, band, slow_cold
   * - 1, the planned networks
     - doc/attempts/gain_1.rst
     - schematic, 5 fF wire loads
     - 13.71 dB
     - 6.88 dB
   * - 2, wider network topologies
     - doc/attempts/gain_2.rst
     - schematic, 5 fF wire loads
     - 13.7 dB
     - not recorded
   * - 3, capacitive emitter degeneration
     - doc/attempts/gain_3.rst
     - schematic, 5 fF wire loads
     - 14.24 dB
     - 6.98 dB
   * - 4, networks fitted on the extracted core
     - doc/attempts/gain_4.rst
     - extracted core
     - 11.13 dB
     - 5.30 dB
   * - 5, straps redrawn for less capacitance
     - doc/attempts/gain_5.rst
     - extracted core
     - 12.45 dB
     - 7.08 dB

4. The crossings
================

``make crossings`` (extracted core, doc/crossings.csv) runs sp_on at six
crossings of supply, temperature and kit corners outside the locked
corners. The band minimum misses 12 dB at four of them, for the reason of
section 2: the stages' own gain falls with slow HBTs, with cold, and most
with slow HBTs at 85 C, while the networks cost the same. The table below
is from the design with the regulated collector feed and the straps of
attempt 5.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21, 130 to 150 GHz
     - S21 at 140 GHz
   * - slow_cold_high (ss, all wcs, 1.32 V, -20 C)
     - 7.10 dB
     - 9.03 dB
   * - fast_hot_low (ff, all bcs, 1.08 V, 85 C)
     - 13.58 dB
     - 15.96 dB
   * - hbt_wcs_hot_low (HBT wcs, 1.08 V, 85 C)
     - 3.75 dB
     - 5.31 dB
   * - hbt_wcs_hot_high (HBT wcs, 1.32 V, 85 C)
     - 3.77 dB
     - 5.32 dB
   * - passives_slow (ff, passives wcs, HBT bcs, 1.32 V, 85 C)
     - 13.30 dB
     - 15.84 dB
   * - passives_fast (ss, passives bcs, HBT wcs, 1.08 V, -20 C)
     - 7.18 dB
     - 8.86 dB

Each of attempts 1 to 5 fitted the networks at the locked corners, and none
of them could lift the stages' own gain, so these cases stand with the
band row, listed in signoff/pending.

5. What would close the rows
============================

After five attempts the drawn and extracted core holds gain_typ at
12.45 dB at tt, 2.55 dB short. The drawing now holds about 4 fF on each base
and collector and 2.4 ohm in each strap to reach TopMetal2 ports, and the
networks' Q of 15 costs the rest. The row stays unmet and pending with its
extracted figure. s21_band at slow_cold stays out of reach as analysed in
section 2, at 7.08 dB.

Each of the following changes the specification or the architecture and is
not taken here: inductors and lines with a Q well above 15 (the loss of the
stub sets the limit), a fourth stage (4.2 mW with its
replica share, over the power row), a cascode gain
cell with gm-boosting inductors as in the reference design at 200 GHz
("3.2-mW Ultra-Low-Power 173-207-GHz Amplifier With 130-nm SiGe HBTs
Operating in Saturation", section III-B), which the specification rules
out, or a regenerative gain cell whose stage stability is held at fast_hot
by design and shown by the kick bench.

6. Reactive feedback around stages 2 and 3
==========================================

Feedback around the later stages is the last topology lever that the
specification leaves (design review, finding 30). design/feedback.py runs
design/stage_ports.sp at tt, slow_cold and fast_hot with its sweep widened
to 1 to 300 GHz, once as the deck stands and once with a port on the
emitter of stage 2 at the end of its drawn path. Shorted, that port gives
the deck's own stage within 1e-5 in S. Every element has a Q of 15 at
140 GHz: an inductor across base and collector in series with a 1 pF DC
block, a capacitor across base and collector, and a capacitor or an
inductor in series with the emitter path, alone and in pairs, 5132
embeddings on grids fixed in the script. An emitter capacitor needs a DC
path beside it, which the analysis leaves out.

The figures come from ``python3 design/feedback.py`` (``make feedback``,
doc/feedback.csv) on the core of commit e5e209f extracted by
``signoff extract signoff/lna_core.toml lna_core``. The core is the only
block in the deck, and an ideal follower stands in for lna_feed there, as
in the stage-gain runs.

6.1 Stage 2 in place
--------------------

Stage 2 in place has the figures below. K is under 1 below 116 GHz at tt,
below 105 GHz at slow_cold and below 129 GHz at fast_hot, where the
networks keep the amplifier stable.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency
     - K
     - MAG
     - U
     - Gmax
   * - tt
     - 130 GHz
     - 1.133
     - 7.05 dB
     - 7.76 dB
     - 13.39 dB
   * - tt
     - 140 GHz
     - 1.222
     - 6.12 dB
     - 7.03 dB
     - 12.58 dB
   * - tt
     - 150 GHz
     - 1.312
     - 5.35 dB
     - 6.34 dB
     - 11.80 dB
   * - slow_cold
     - 130 GHz
     - 1.246
     - 5.54 dB
     - 6.44 dB
     - 11.92 dB
   * - slow_cold
     - 140 GHz
     - 1.340
     - 4.74 dB
     - 5.69 dB
     - 11.06 dB
   * - slow_cold
     - 150 GHz
     - 1.435
     - 4.04 dB
     - 4.99 dB
     - 10.22 dB
   * - fast_hot
     - 130 GHz
     - 1.014
     - 9.25 dB
     - 9.08 dB
     - 14.82 dB
   * - fast_hot
     - 140 GHz
     - 1.097
     - 7.79 dB
     - 8.36 dB
     - 14.05 dB
   * - fast_hot
     - 150 GHz
     - 1.180
     - 6.85 dB
     - 7.69 dB
     - 13.31 dB

Gmax is the gain that a lossless reciprocal embedding can reach,
2U - 1 + 2 sqrt(U (U - 1)). The review's figures at 140 GHz (MAG of 6.12,
4.73 and 7.77 dB, U of 7.0 dB and Gmax of 12.6 dB at tt) agree within
0.02 dB. The review put the edge of K < 1 at about 110 to 125 GHz, while
this run puts it at 129 GHz at fast_hot, so the bare stage itself misses
the rule of section 6.2 between 125 and 128 GHz at that corner (K of 0.97
at least).

6.2 Feedback
------------

An embedding is kept when K is 1.05 or more and the determinant of S is
under 1 in magnitude from 125 to 155 GHz at every corner (rule band). The
stricter rule never below also asks that K nowhere from 1 to 300 GHz falls
below the bare stage's. The best embeddings are given below. The cascade
figures come from design/match_design.py (seed 1, 200 generations, three
corners at once, Q = 15 networks) with the embedded stage as stages 2 and
3. The self-resonance is an estimate only: the quarter-wave frequency of
the match cells' 60 ohm line that holds the same inductance, Z0 / 4L.

.. list-table::
   :header-rows: 1

   * - Feedback
     - Rule
     - MAG, 140 GHz, tt
     - Cascade, 140 GHz, tt
     - Cascade, band, slow_cold
     - Self-resonance, estimate
   * - none
     - none
     - 6.12 dB
     - 12.4 dB
     - 7.3 dB
     -
   * - 889 pH base-collector, 15.9 fF emitter
     - band
     - 8.45 dB
     - 16.8 dB
     - 10.0 dB
     - 17 GHz
   * - 792 pH base-collector
     - band
     - 7.49 dB
     - 15.3 dB
     - 8.7 dB
     - 19 GHz
   * - 3.54 nH base-collector
     - never below
     - 6.28 dB
     - 12.9 dB
     - 7.6 dB
     - 4.2 GHz
   * - 3.15 nH base-collector, 632 fF emitter
     - never below
     - 6.43 dB
     - 12.1 dB
     - 6.5 dB
     - 4.8 GHz
   * - 5.0 pH emitter
     - band
     - 5.73 dB
     - not run
     - not run
     - 3000 GHz

Capacitors across base and collector and emitter capacitors, alone or
together, meet neither rule. An emitter inductor meets the band rule but
only lowers MAG. The pairs of a base-collector inductor with a second
element other than the emitter capacitor take that element at the smallest
value of its grid, so they are the inductor alone. The loss of a Q = 15
element lowers U (7.03 dB bare, 6.36 dB with 792 pH), and the MAG rises
only because the feedback brings K nearer to 1. The cascade search is a fit
and not a proof of its optimum: the pair kept under the never-below rule
has more MAG than the inductor alone but reached 12.1 dB against 12.9 dB.

Of the 432 kept embeddings with more MAG than the bare stage, every one
holds a base-collector inductor of 0.5 nH or more, whose estimated
self-resonance is 30 GHz or lower, and the two cascades that reach 15 dB hold 0.79
and 0.89 nH (17 to 19 GHz). None of them can be built as a lumped element
at 140 GHz. An inductor alone whose estimated self-resonance lies above the
band (100 pH or less) drives K far below 1 in the band (0.43 at tt and
0.29 at fast_hot with 100 pH), and at 50 pH K is still 0.93 at fast_hot,
with a MAG of -2.2 dB at tt (the scan rows of doc/feedback.csv). The
cascade search holds S11 and the flatness of the gain, not mu, so its
figures assume that the stage rule is enough for the amplifier's
stability.

The review found 16.9 dB with an 857 pH base-collector inductor alone and
13.4 dB with 2.7 nH under the never-below rule. This run gives 15.3 dB with
792 pH alone, 16.8 dB only with an emitter capacitor added, and 12.9 dB
with 3.54 nH. The review's block, grids and sweep are not recorded, so the
difference is not traced further, and the figures of this run stand. The
conclusion is the same: no realizable feedback element brings the
amplifier to 15 dB at 140 GHz at tt, and the gain lock stands.
