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
