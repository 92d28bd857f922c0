===============================================
Gain attempt 3: capacitive emitter degeneration
===============================================

1. Setup
========

Every stage and the replica got R_E of 20 ohm. In stages 2 and 3 it was
bypassed by a small cap_cmim C_E, whose reactance stays capacitive with the
5 pH ground and lifts the stage toward its maximum stable gain. C_E and the
network elements were fitted together on the netlist (schematic core with
wire loads) at tt, slow_cold and fast_hot.

2. Command
==========

``python3 design/tune_match.py --evaluations 1000`` with the two C_E added
to the fitted values, once with S11 of -8 dB at fast_hot held as a
constraint (balanced) and once with S21 at 140 GHz at tt alone, then
``signoff run signoff/lna.toml`` on each result (the work of commit
76b5848).

3. Figures
==========

The table below gives both fits (schematic).

.. list-table::
   :header-rows: 1

   * - Fit
     - C_E (stage 2, 3)
     - S21 at 140 GHz, tt
     - S21, band, tt
     - S21, band, slow_cold
     - S11, worst corner
   * - balanced
     - 216 fF, 160 fF
     - 14.11 dB
     - 11.54 dB
     - 6.95 dB
     - -8.9 dB (fast_hot)
   * - gain at tt only
     - fitted
     - 14.24 dB
     - 11.60 dB
     - 6.98 dB
     - -8.0 dB (fast_hot)

4. Outcome
==========

Even the fit on gain alone missed 15 dB. With C_E near 150 fF stages 2 and 3
have a stability factor of 0.81 to 0.95 across the band at fast_hot, so C_E
went back to 1.5 pF, a plain RF short, and R_E stayed for its DC
degeneration only.
