=========================================
iref headroom with mismatch: attempts
=========================================

1. Rule and outcome
===================

The project's own row iref_headroom asks that the vdd node stands at least
0.15 V above the iref pin, so that the bench's PMOS mirror stays in
saturation. The nominal row is met at every corner, least at slow_cold
(0.152 V). With mismatch the rule is missed: ``make mismatch`` (20
fixed-seed samples, extracted core, the switch and match cells as
schematics) gives a least of 0.142 V at slow_cold, with a mean of 0.151 V
and a sigma of 5.2 mV. That figure stands in signoff/pending.

2. Analysis
===========

The iref pin sits one replica vbe above vss, plus the replica's drops and
the series switch.

.. list-table::
   :header-rows: 1

   * - Part of the iref pin voltage at slow_cold
     - Drop
   * - Replica vbe at 0.55 mA and -20 C
     - about 0.90 V
   * - R_E copy (20 ohm) and the drawn emitter cuts (about 9 ohm)
     - about 16 mV
   * - Base current through the R_B copy (5 kohm)
     - about 5 mV
   * - Series PMOS switch, 500 um by 0.2 um
     - under 8 mV

The supply is 1.08 V less the bench grid's 3 mV. The spread with mismatch
comes from the replica (the kit draws every npn13G2 area with a 10 % sigma,
about 2.2 mV of vbe at -20 C) and from the copies of R_B and R_E. Twenty
samples reach about two sigma below the mean, so the mean must be near
0.161 V for every sample to hold, 9 mV above the 0.152 V of the design. The
switch can give back at most its own 8 mV. The replica's drops are copied
in every stage and set their currents, so they cannot be cut in the replica
alone. The rule is therefore out of reach with this replica and switch,
short of another bias scheme, which would change the architecture.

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

6. What the reference source needs
==================================

With mismatch the iref pin can stand 0.142 V below the vdd node at
slow_cold, and the datasheet's pin table asks the reference source for
that headroom. The bench mirror still delivers 546.8 uA to 553.4 uA over
the same samples, against 550 uA nominal.
