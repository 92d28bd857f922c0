========================================
Gain attempt 2: wider network topologies
========================================

1. Setup
========

The cascade model (measured stage S-parameters at 140 GHz at tt, from
design/stage_ports.sp on the schematic core) was given more freedom than the
planned networks: a free shunt cap_cmim at each end of every series line, a
free line impedance from 30 to 90 ohm, and a free emitter inductance in
every stage from 5 to 60 pH. Every element kept a Q of 15.

2. Command
==========

Differential evolution with seed 1 and 300 to 400 generations, run as a
scratch variant of design/match_design.py that was not kept. The best
networks were put into the match cells and fitted again with
``python3 design/tune_match.py --evaluations 800``, then checked with
``signoff run signoff/lna.toml`` (schematic core with wire loads).

3. Figures
==========

The search put every added capacitor at its lower bound and every emitter
inductance at 5 pH. The cascade bound stayed at 14.3 dB at 140 GHz at tt,
as with the planned topology. In the cells the best networks gave 13.5 dB at
140 GHz at tt before the fit on the netlist and 13.7 dB after it, the same
as attempt 1.

4. Outcome
==========

The topology is not what limits the gain: the loss of the collector stub
with a Q of 15 against the stage's optimum load sets it.
