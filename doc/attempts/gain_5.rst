===================================================
Gain attempt 5: straps redrawn for less capacitance
===================================================

1. Setup
========

Attempt 4 left the gain held by the drawing: about 5 fF on every base and
collector, about 2 fF of it coupling to the emitter stack that rose 0.24 um
from the Metal3 routes, 2.4 ohm in each strap and 2.2 ohm of cuts from each
emitter to C_E. On the extracted core 1 fF less on every base and collector
was priced at about 0.73 dB and 1 ohm less in every strap at about 0.69 dB.

The straps of layout/lna_core.py were redrawn for the least loss per
femtofarad:

- The Metal3 routes are gone. Each base and collector pad reaches a Metal2
  to Metal5 landing of 35 cuts a level under its TopMetal2 port, and every
  strap metal above Metal2 is a micrometre or more from emitter metal.
- A Metal2 to Metal5 fence hangs from the e neck between the two landings
  and screens base from collector.
- Each emitter goes down its own Metal2 to a farm of cuts (5.7 um by
  3.9 um) on the C_E plate. The replica's emitter is drawn the same way.
- The active HBTs are tapped on the bottom side of their ring only.

The match cells were then fitted again on the new extracted core at the
three corners at once, with the constraints of attempt 4 (S11 of -8 dB or
better at fast_hot and -7 dB everywhere, mu above 1, NF of 8 dB or less,
every series line at least its drawn gap, L_E at least 10 pH with the drawn
emitter path, the input block at 0.5 pF or less) and S21 at 140 GHz at tt as
the objective. The regulated collector feed (design notes, section 1.10) was
added after the fit, and it moves the collectors' bias but no RF element.

2. Commands
===========

``make gds`` and ``make extract``, then ``python3 design/node_caps.py`` for
the node table. ``make match`` (``python3 design/tune_match.py --evaluations
800 --write``) from the cells of attempt 4, and once more from a cascade of
the new extracted stages (``python3 design/match_design.py --write`` then
``make match``); both ended at 12.353 dB and the first was kept. A further
fit of 300 evaluations on the regulated bias was stopped after about 20
minutes, when it had not improved on its start. The figures of section 4
are from ``signoff sim signoff/lna.toml sp_on noise --corner CORNER`` on
the final sources (extracted core, other blocks schematic).

3. Drawn figures
================

layout/lna_core.py prints the strap figures below. Its resistance is now
solved on the drawn metal and cuts, and its inductance with the mutual
inductance of every pair of bars, so part of each change is the new solve
(design notes, section 5.4).

.. list-table::
   :header-rows: 1

   * - Path
     - Attempt 4
     - Attempt 5
   * - Base strap
     - 4.74 pH, 2.42 ohm
     - 5.41 pH, 2.48 ohm
   * - Collector strap
     - 4.59 pH, 2.36 ohm
     - 5.31 pH, 2.43 ohm
   * - Emitter path to the e port
     - 5.61 pH
     - 4.54 pH
   * - Emitter to C_E plate, extracted
     - 2.19 ohm
     - 1.53 ohm

design/node_caps.py gives the wiring capacitance of each RF node below, from
the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Node
     - b1
     - c1
     - b2
     - c2
     - b3
     - c3
   * - Attempt 4
     - 4.91 fF
     - 5.10 fF
     - 5.08 fF
     - 5.10 fF
     - 5.08 fF
     - 5.17 fF
   * - Attempt 5
     - 3.88 fF
     - 4.00 fF
     - 4.04 fF
     - 4.00 fF
     - 4.05 fF
     - 4.05 fF

The largest couplings of a base or collector are now 1.8 to 2.1 fF to vss,
1.1 fF to its e port and 0.5 fF to the emitter below R_E, where they were
2.3 to 2.6 fF, 0.7 fF and 1.3 fF. Base to collector is 0.021 fF, where it was
0.189 fF.

4. Figures
==========

With the attempt 4 cells on the redrawn core, S21 at 140 GHz at tt was
12.09 dB. After the fit it was 12.35 dB, and with the regulated feed the
table below, which the rows of signoff/lna.toml judge.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 at 140 GHz
     - S21, 130 to 150 GHz
     - S11, 130 to 150 GHz
     - NF at 140 GHz
   * - tt
     - 12.45 dB
     - 10.30 dB
     - -14.03 dB
     - 6.92 dB
   * - slow_cold
     - 9.02 dB
     - 7.08 dB
     - -14.25 dB
     - 7.36 dB
   * - fast_hot
     - 15.97 dB
     - 13.59 dB
     - -12.39 dB
     - 6.61 dB

Every row that the design met before is still met.

5. Outcome
==========

S21 at 140 GHz at tt rose from 11.10 dB to 12.45 dB, short of the 12.5 dB
aimed for and 2.55 dB short of gain_typ. The band minimum at slow_cold rose
from 5.28 dB to 7.08 dB, 4.9 dB short of s21_band. Most of the gain came
from the node capacitance (1 fF less a node), the base-collector screen
and the shorter emitter path. The strap resistance did not fall: the cuts
lost about 0.07 ohm, and the metal is now counted more fully. A landing with
wider arrays, a third TopVia2 or taller pads traded capacitance and
resistance evenly (within 0.05 dB). The fit ended, as in attempt 4, with the
stubs' RF shorts at their upper bound, the interstage lines at their drawn
least and L_E at its least, so the networks' Q of 15 and the stage's own
gain hold the rest.
