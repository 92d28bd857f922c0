=========================================
iref headroom with mismatch: attempts
=========================================

1. Rule and outcome
===================

The project's own row iref_headroom asks that the vdd node stands at least
0.15 V above the iref pin, so that a reference source on the macro's vdd
stays in saturation, and the rule with mismatch asks it of mean less three
sigma over 200 fixed-seed samples at slow_cold. After attempt 5 the nominal
row reads 0.158 V at slow_cold with the core, the switch and its route and
the feed regulator extracted, and 0.159 V or more at every crossing (``make
crossings``). With mismatch the rule is still missed: ``make mismatch``
(200 samples, the same netlists) gives a mean of 0.1585 V and a sigma of
4.6 mV at slow_cold, so mean less three sigma is 0.1446 V, and the least
sample is 0.1456 V. That figure stands in signoff/pending.

Attempts 1 to 3 below were made while the bench reference delivered 7 %
less than the specified current at slow_cold (550 uA against 590 uA), which
left the replica's vbe about 2 mV lower and the headroom correspondingly
higher. Attempts 4 and 5 were made with the specified current.

2. Analysis
===========

The iref pin sits one replica vbe above vss, plus the replica's drops and
the series switch, as below for slow_cold with the specified current and
R_E at 20 ohm, as it stood before attempt 5.

.. list-table::
   :header-rows: 1

   * - Part of the iref pin voltage at slow_cold
     - Drop
   * - Replica vbe at 0.59 mA and -20 C
     - about 0.90 V
   * - R_E copy (20 ohm) and the drawn emitter path
     - about 13 mV
   * - Base current through the R_B copy (5 kohm)
     - about 5 mV
   * - Series PMOS switch, 1000 um by 0.2 um
     - about 3 mV

The supply is 1.08 V less the bench grid's 3 mV. The replica's drops are
copied in every stage and set their currents, so R_E and R_B give headroom
without moving the stage currents only when every copy changes alike, and
the series switch and the route give it alone. The spread with
mismatch comes from the replica (the kit draws every npn13G2 area with a
10 % sigma, about 2.2 mV of vbe at -20 C) and from the copies of R_B and
R_E, 5.0 mV in all. Mean less three sigma needs a mean of 0.165 V, 14 mV
above the design's 0.151 V, while the switch has about 3 mV left to give,
and halving R_B 2.5 mV. The rule is therefore out of reach with this replica
and switch, short of another bias scheme, which would change the
architecture.

3. Attempt 1: the design as drawn
=================================

Series switch 500 um by 0.2 um (50 fingers). ``signoff sim
design/mismatch.toml bias --samples 20 --corner slow_cold`` on the
extracted core gives a nominal 0.1524 V and samples from 0.1416 V to
0.1588 V (sigma 5.2 mV). The disabled current at fast_hot and 85 C is
0.377 uA (``make test``).

4. Attempt 2: a switch four times as wide
=========================================

Series switch 2000 um by 0.2 um (200 fingers), run on a scratch copy with
the same command. The nominal headroom rises to 0.1567 V and the samples
span 0.1457 V to 0.1631 V, still 4.3 mV short. The off bench at fast_hot
and 85 C reads 1.47 uA against the 2 uA row, because the wider switch leaks
four times as much from the iref pin into the pulled-down vb node. The
wake bench at slow_cold still settles (0.062 %). The gain of 4 mV did not
meet the rule and took most of the disabled-current margin, so the switch
was not changed.

5. Attempt 3: a wide switch at the least length
===============================================

Series switch 2000 um by 0.13 um, on a scratch copy. The samples span
0.1461 V to 0.1635 V, only 0.4 mV better than attempt 2, because the drop
left is now mostly the replica's. The off bench at fast_hot and 85 C reads
6.42 uA, which breaks the 2 uA row. Not kept.

6. Attempt 4: the specified reference, a switch twice as wide, redrawn emitters
================================================================================

With the bench reference holding the specified 590.4 uA at slow_cold, the
nominal headroom on the extracted core fell to 0.147 V. The series switch
was made 1000 um by 0.2 um (100 fingers) and the emitters of the stages and
the replica were redrawn through wide cut arrays to the C_E plates (gain
attempt 5). The nominal row then reads 0.151 V (``signoff run
signoff/lna.toml``), and the disabled current at fast_hot and 85 C 1.10 uA
with the feed regulator. ``make mismatch`` gives the 200-sample figures of
section 1: mean 0.1506 V, sigma 5.0 mV, mean less three sigma 0.136 V.

Halving R_B and its copy (2.5 kohm) gave 2.5 mV more on the schematic, and
R_E at 15 ohm would give about 3 mV at the cost of a tenth more current
mismatch. Together with the switch, which has at most 3 mV left, these
reach about 0.159 V nominal, still 6 mV short of the 0.165 V that three
sigma needs. Neither was kept.

7. Attempt 5: R_E of 6 ohm, the switch drawn and its route extracted
====================================================================

The plan asks for at least 0.155 V at slow_cold with the route from the iref
pin to vb in. The levers were priced on scratch copies of the schematic core
with a 1.5 ohm route (``signoff sim signoff/lna.toml bias --corner
slow_cold --schematic``, and noise and sp_on at tt), as below.

.. list-table::
   :header-rows: 1

   * - Lever
     - Headroom at slow_cold
     - Cost at tt
   * - R_B and its copy halved (2.5 kohm)
     - +2.5 mV
     - 0.24 dB of S21, 0.11 dB of noise figure
   * - R_E and its copy at 15 ohm
     - +3.0 mV
     - stage-current mismatch
   * - R_E at 10 ohm
     - +5.8 mV
     - stage-current mismatch
   * - R_E at 6 ohm
     - +7.9 mV
     - 0.04 dB of S21, 0.007 dB of noise figure, about a sixth more stage-current mismatch
   * - Series switch four times as wide
     - +4 mV (attempt 2)
     - four times the leakage, which the pixel's two switches cannot carry

R_E of every stage and of the replica became rsil 2 um by 0.5 um (6.2 ohm at
tt on the kit's model, its least length) and R_B was kept, because it costs
gain. The switch was drawn (layout/lna_switch.py) with its route from the
iref pin to vb, extracted at 0.26 ohm, and lna_top keeps 0.5 ohm for the
wire from the switch to the core. ``signoff sim signoff/lna.toml bias
--corner slow_cold`` on the extracted core, switch and regulator reads
0.1582 V, 8.2 mV above the row and 3.2 mV above the plan's 0.155 V. The
switch alone drops 3.43 mV at 590 uA there (row switch_drop_cold of
signoff/lna_switch.toml).

8. What the reference source needs
==================================

With mismatch the iref pin stands on average 0.1585 V below the vdd node
at slow_cold, with a sigma of 4.6 mV and a least of 0.1456 V over 200
samples; the datasheet's text under the pin table states what this asks of
the reference source. The bench reference delivers 586.7 uA to 593.9 uA over the same
samples, against 590.4 uA specified.
Mean less three sigma would need about 5.4 mV more, which only another bias
scheme or a lower R_E with more stage-current mismatch could give.
