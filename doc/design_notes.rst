============
Design notes
============

Each note below is a failure met while the macro was designed or verified,
with its cause and the fix. Figures are from the schematic, printed by
``signoff sim signoff/lna.toml BENCH --corner CORNER`` for the bench and
corner named beside them, unless a note names another run.

1. Circuit
==========

1.1 Band centring and neutralization
------------------------------------

The stage-gain table (doc/stage_gain.csv, ``make stage-gain``) shows each
stage losing 2.4 dB at tt and 1.6 dB at slow_cold from 130 to 150 GHz, so
three stages tilt by 5 to 7 dB across the band. The networks were therefore
fitted on the band minimum and on S21 at 140 GHz at once rather than centred
by hand. The fit settles with the gain peak near 133 GHz at tt, because a
network centred near 145 GHz gives away more at 140 GHz than it wins at 150
GHz. Mason's U lies within 1.0 dB of the available gain of a stage, and a
unit's effective Cbc of 1.7 fF would need about 760 pH across it, an
inductor that resonates by itself well below the band. Cbc neutralization is
therefore not used.

1.2 Gain short of the typical row
---------------------------------

The plan bounded S21 at 19.7 dB at 140 GHz at tt with Q = 15 networks. The
fitted amplifier reaches 13.7 dB. The stage's maximum available gain in
place is 7.2 dB, and the stub that tunes each collector has a parallel loss
resistance comparable with the optimum collector load, so each interstage
network costs 2 to 3 dB. Three attempts and the analysis are in
doc/attempts/gain.rst. The wire load estimate weighs heavily, because 5 fF is more than half of a
collector's capacitance. With 2 fF on the RF nodes a fit reaches 15.08 dB,
so the drawn core decides gain_typ. The rows gain_typ and s21_band stay
open.

1.3 Regenerative emitter degeneration dropped
---------------------------------------------

A small C_E (160 to 216 fF) across R_E in stages 2 and 3 gave 0.4 dB more
gain, but left those stages with a stability factor of 0.81 to 0.95 across
the band at fast_hot. C_E is now 1.5 pF in every stage, a plain RF short.

1.4 Wake-up held back by the input DC block
-------------------------------------------

The fitted input network had a 1.5 pF DC block, which charges through R_B
(5.5 kohm at slow_cold) with a time constant of 8 ns after the enable edge.
Stage 1 still ran 9 % low 50 ns after the edge, and wake printed 3.0 % at
slow_cold. The block is now 0.5 pF (18 um side), which costs nothing at
140 GHz and settles in 3 ns, and wake prints under 0.1 %.

1.5 Series switch leakage
-------------------------

At 0.13 um the series PMOS leaked 1.29 uA of the 1.31 uA disabled current
at fast_hot and 85 C, because of drain-induced leakage in a short channel.
It is now 500 um by 0.2 um, which leaks 0.38 uA and drops under 8 mV at
slow_cold.

1.6 Series switch drop
----------------------

The first switch (80 um by 0.13 um) dropped 28 mV at 0.57 mA, which alone
used a fifth of the iref headroom. It was widened, and the drop is now
printed as part of iref_headroom_v.

2. Testbenches
==============

2.1 Reference mirror copied low
-------------------------------

The master branch of the bench reference first ran from its own 1.2 V
source, while the mirror output sat on the macro's vdd node 2.7 mV lower
after the supply grid. In moderate inversion that moved the output 6 % low.
The master's supply now copies the vdd node.

2.2 Reference mirror too slow after enable
------------------------------------------

A 1:1 mirror of 4800 um by 3 um, chosen for its copy accuracy, took 18 ns
to recharge its gate after the output entered saturation at the enable edge,
and wake printed 2.5 % at every corner. The master now carries four times
the output current (1600 um by 1 um output), and wake prints under 1 %.

2.3 Reference mirror short of headroom
--------------------------------------

With 0.16 V across it at slow_cold, the mirror output delivers about 6 %
less than the PTAT value, through drain-induced barrier lowering, and even a
16 mm wide output was still 3 % low in a scratch run. The bias bench prints
iref_ua so that the shortfall is seen. It makes the slow_cold figures
pessimistic.

2.4 Bias bench voided
---------------------

``.meas`` with ``par()`` of a device vector fails, because the parameter
parser cannot evaluate device vectors. The figures are now computed with
``let`` in the control block and then measured.

2.5 Loop variables lost in the segmented sweeps
-----------------------------------------------

Vectors made with ``let`` belong to the plot that is current, so the loop
counter vanished at the first ``sp`` of the segment loop. The loop now keeps
its variables in the const plot and copies each segment's least mu there.

2.6 Kick held on
----------------

A PULSE source with a pulse width of 0 holds its second value for the
whole period, so the first kick bench pushed 200 uA into every base for the
rest of the run. The kicks now have a width of 1 ps.

2.7 Starved stage in the cascade model
--------------------------------------

The deck that measures the stage S-parameters for the cascade model first
grounded b3 through a choke, which drew 172 uA from vb through R_B and
starved the replica. The model then bounded the gain 1.5 dB low. The choke
was removed.

2.8 Short run measured silently
-------------------------------

ngspice clamps a vector index past the end, so the settling measurement
first gave a figure for a run of 0.5 us as readily as for 1.1 us. It now
prints an error and no figure when the run ends early, and a test holds it
to that.

2.9 Network fit ran the segmented sweeps
----------------------------------------

The fit cut sp_on at a line that had moved into mu_segments.spice, so every
evaluation still ran the five segment sweeps and closed the deck with an
extra ``.endc``, which ngspice only warned about. The fit now builds its
deck with one function shared with the plots, leaves the segments out on
purpose, and fails on any ngspice error.

2.10 Errors behind exit 0
------------------------

``ngspice -b`` exits 0 after a deck error. The stage-gain job fails on any
log line that starts with "error" and deletes its old outputs before a run.

3. Checks of the tools
======================

The kit's poly resistors are OSDI models, so one .noise run was checked for
their thermal noise. With R_B of stage 1 cut to 400 ohm, the noise figure at
140 GHz at tt was 7.99 dB with the kit's rppd, 7.97 dB with an ideal noisy
400 ohm resistor and 7.71 dB with a noiseless one. The rppd makes its
thermal noise.
