=====================================================
Gain attempt 4: networks fitted on the extracted core
=====================================================

1. Setup
========

The core was drawn by layout/lna_core.py and extracted with wire resistance
(``signoff extract signoff/lna_core.toml lna_core``). The drawn paths that
Magic leaves out were carried in lna_top: the base and collector straps
(4.7 pH and 2.4 ohm each), the emitter path (5.6 pH) and the in-core vc
strips (55 to 86 pH). Each stub ended in its own RF short in its match cell.
Sixteen element values of the four match cells were fitted on sp_on and
noise at tt, slow_cold and fast_hot at once, with S21 at 140 GHz at tt as
the objective and these constraints: S11 of -8 dB or better at fast_hot and
-7 dB everywhere, mu above 1, NF of 8 dB or less, every series line at least
as long as its drawn gap, L_E at least 10 pH with the drawn emitter path,
and the input block at 0.5 pF or less for the wake-up. The stage current
stayed at 0.7 mA.

2. Command
==========

``make match`` (``python3 design/tune_match.py --evaluations 800 --write``
on build/extracted/lna_core.spice), from two starts: the cells of the
schematic, and a cascade of the extracted stages from ``make cascade``
(design/match_design.py). The figures are from ``make test`` on the fitted
cells (commit ba442a7 and later).

3. Figures
==========

The table below gives ``make test`` with the fitted cells (extracted core,
the other blocks schematic).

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

Both starts ended at 11.28 dB. After R_C was raised to centre vbc with
mismatch, a shorter fit ended at 11.14 dB, and the strap resistance as
corrected later took 0.03 dB. With R_C2 lengthened from 3.95 um to 4.2 um
for the vbc window, ``make test`` read 11.10 dB at 140 GHz at tt and a band
minimum of 8.96 dB at tt and 5.28 dB at slow_cold.

4. Outcome
==========

The fit ended with the stubs' RF shorts at their upper bound (about
2.4 pF), the interstage lines at their drawn least (3.2 pH), L_E at its
least and the input block at 0.5 pF, so the gain is held by the drawn
parasitics and the Q of 15, not by the search. A cascade of the extracted
stages priced them at 140 GHz at tt: 1 fF more on every base and collector
costs 0.73 dB, 1 ohm more in every base and collector strap 0.69 dB, and
1 pH more on every emitter ground 0.08 dB. The drawn core holds 4.9 to
5.2 fF on each base and collector, 2.4 ohm in every strap and 2.2 ohm of
cuts from each emitter to C_E. The straps' resistance alone is worth about
1.5 dB: with it set to zero, sp_on read 11.72 dB against 10.27 dB at tt with
the same cells, in a scratch run made before the stubs got their own RF
shorts.
