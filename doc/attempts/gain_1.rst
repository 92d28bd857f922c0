====================================
Gain attempt 1: the planned networks
====================================

1. Setup
========

The four match cells as planned: at the input a DC block, a series line, a
base inductor and L_E; at the interstages and the output a stub to the
collector feed, a DC block and a series line. The stages had grounded
emitters and L_E was free. The core was the schematic, with an estimated
5 fF wire load on every RF node. Thirteen element values were fitted by
Nelder-Mead on sp_on at tt, slow_cold and fast_hot at once, with S21 at
140 GHz at tt as the objective, from a start found by differential evolution
on the cascade of measured stage S-parameters.

2. Command
==========

``python3 design/tune_match.py --evaluations 800 --write``, then
``signoff run signoff/lna.toml`` on the fitted cells (commit 0802e62,
schematic core with wire loads).

3. Figures
==========

The table below gives the figures of the fitted amplifier (schematic).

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

4. Outcome
==========

gain_typ missed by 1.3 dB and s21_band by 5.1 dB at slow_cold. The fit
ended with every stub near the length that resonates the collector, so the
networks were not what the search lacked. The analysis is in
doc/attempts/gain.rst, section 2.
