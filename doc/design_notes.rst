============
Design notes
============

Each note below is a failure met while the macro was designed or verified,
with its cause and the fix. Figures in sections 1 to 3 are from the
schematic, printed by ``signoff sim signoff/lna.toml BENCH --corner CORNER``
for the bench and corner named beside them, unless a note names another run.
Figures in sections 4 and 5 are from the drawn core: extracted with
``signoff extract signoff/lna_core.toml lna_core`` (``make extract``) and
simulated in the same way, or printed by layout/lna_core.py (``make gds``).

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
fitted amplifier reached 13.7 dB on the schematic with 5 fF wire loads. The
stage's maximum available gain in place is 7.2 dB, and the stub that tunes
each collector has a parallel loss resistance comparable with the optimum
collector load, so each interstage network costs 2 to 3 dB. On the drawn and
extracted core the networks, fitted again, reach 11.1 dB, because the
drawing adds about 2.4 ohm to every base and collector strap and 2.2 ohm to
every emitter on top of its node capacitance. The four attempts and the
analysis are in doc/attempts/gain.rst. The rows gain_typ and s21_band stay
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

1.7 Wake-up held back again by the input DC block
-------------------------------------------------

The first network search on the extracted core (design/match_design.py, a
cascade of stage S-parameters) had no bound from the wake-up and chose an
input DC block of 39 um (about 2.3 pF). It charges through R_B with a time
constant near 11 ns, and wake printed 5.1 % at tt on the extracted core
(``signoff sim signoff/lna.toml wake --corner tt``). With 18 um the same run
prints 0.006 %. Both design jobs now hold the input block at 18 um or less.

1.8 Base-collector window with mismatch
---------------------------------------

With R_C at 490 ohm and the 18 ohm feed resistor, vbc sat at +0.14 V at
slow_cold and -0.075 V at fast_hot, and ``make mismatch`` (20 samples, extracted
core) read vbc2 down to -0.188 V at fast_hot, outside the -0.15 V edge, while
slow_cold reached only +0.25 V against +0.3 V. R_C is now 548 ohm (2 um by
3.95 um), which moves vbc 40 mV forward at every corner: +0.08 V at tt,
+0.18 V at slow_cold and -0.03 V at fast_hot. S21 at 140 GHz at tt fell by
0.12 dB before the networks were fitted again.

The next ``make mismatch`` still read vbc2 down to -0.157 V at fast_hot,
while its highest sample at slow_cold was +0.244 V, so stage 2 had room on
the forward side that stages 1 and 3 lack (vbc1 reaches +0.291 V). R_C2
alone is now 4.2 um long (about 580 ohm). The same 20 samples then span
-0.140 V to +0.266 V for vbc2, and every vbc of every stage lies in the
window at tt, slow_cold and fast_hot. The mean S21 at 140 GHz at tt moved
from 10.97 dB to 10.94 dB.

1.9 iref headroom with mismatch
-------------------------------

On the extracted core the replica's emitter carries about 9 ohm of cuts and
straps on top of R_E, which lifts vb by about 6 mV, so the iref headroom at
slow_cold is 0.152 V against 0.159 V on the schematic. The own row holds,
but ``make mismatch`` reads a least of 0.142 V over 20 samples at slow_cold,
with a mean of 0.151 V. The replica and the stages carry the same cuts, so
the stage currents are not moved. A series switch four times as wide gains
4 mV and leaks 1.47 uA at fast_hot and 85 C, so it was not kept
(doc/attempts/iref_headroom.rst). The datasheet's text under the pin table
states what the headroom with mismatch asks of the reference source.

1.10 Base-collector voltage following the supply
------------------------------------------------

With each collector fed from vdd through R_C, vbc moved one for one with the
supply. With the specified reference current, 200 fixed-seed samples of the
bias bench (extracted core) gave means of +0.210 to +0.228 V at slow_cold and
-0.031 to -0.009 V at fast_hot, with a sigma of 0.038 V and 0.043 V, so mean
plus three sigma reached +0.345 V at slow_cold and mean less three sigma
-0.161 V at fast_hot. The two corners' means lie 0.24 V apart, and no R_C
could place both inside the -0.15 V to +0.3 V window. The sigma comes from
the stage currents' mismatch (the kit draws each npn13G2 area with a 10 %
sigma) times the 0.39 V drop across R_C.

The R_C tops now join a vcc rail that a regulator, lna_feed, holds at vb.
R_C is 57 ohm (rsil, 1 um by 7 um) in every stage, so with the 18 ohm feed
resistor of the match cell vbc is the drop of the stage current across
75 ohm, less the base current's drop across R_B, and no longer follows the
supply. ``make mismatch`` (200 samples, extracted core) now gives means of
+0.060 V at slow_cold and +0.079 V at fast_hot, with a sigma of 6.7 mV and
8.9 mV, so every stage holds the window at three sigma with more than
0.19 V to spare. The regulator's own offset (about 3 mV sigma) is part of
that spread.

1.11 iref headroom with the specified reference
-----------------------------------------------

The bench reference first delivered 550 uA at slow_cold against the pin's
590 uA (section 2.15). With the specified current the replica's vbe rises
and the iref headroom at slow_cold fell from 0.152 V to 0.147 V on the
extracted core, under the 0.15 V row. The series switch is now 1000 um by
0.2 um (100 fingers), which gives back 3 mV, and the redrawn emitter paths
(section 4.10) most of the rest: the row reads 0.151 V. The wider switch
leaks more with en low, and the disabled current at fast_hot and 85 C is
1.1 uA with the regulator, against the 2 uA row. The headroom with mismatch is in
doc/attempts/iref_headroom.rst.

1.12 Feed regulator first cuts
------------------------------

The first regulator compared vcc and vb through two resistive dividers
(rhigh, 400 kohm and 600 kohm) into an NMOS pair. Its compensation capacitors
were placed for the wrong ratio and the dividers' time constant was near
60 ns, so after the enable edge vcc crept to its value over 300 ns. Two NMOS
source followers now shift both inputs down by the same Vgs, with no load on
vb and well under a nanosecond of delay.

With en low, o1 was first pulled to vss so that the pass device held vcc at
vdd. The vcc follower then drove the pair's gate high, and current ran from
vdd through the mirror and both pair devices, backwards through the output
device, into the pull-down: 3.7 uA at fast_hot and 85 C. The vcc follower's
drain now has a PMOS switch and its output a pull-down, so the pair carries
nothing when disabled.

With o1 pulled to vdd instead, the pass device was off at the enable edge,
the stages emptied the vcc node in a few nanoseconds, vcc fell to 0.26 V and
the supply current at slow_cold was still 4.5 % off 50 ns after the edge.
o1 is pulled to vss again, with the leak path closed as above.

The review of the changed plan (design review, H1) then found wake at ss,
1.32 V and -20 C at 2.15 %: the bias resistor gave 3 to 8 uA instead of the
10 uA planned, so the tail current slewed o1 too slowly. The bias resistor
is now 20 um long (about 2.5 times the current), and the compensation
capacitor 20 um square to hold the phase margin at 59 degrees or more on the
macro's own load. That condition is kept as the row wake_settle_high_supply.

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
-------------------------

``ngspice -b`` exits 0 after a deck error. The stage-gain job fails on any
log line that starts with "error" and deletes its old outputs before a run.

2.11 Core power bench fed as before the stub change
---------------------------------------------------

benches/core_power.sp fed each collector through 11.2 ohm, the stub and
strap resistance of the networks before each stub got its own RF short and
its 18 ohm feed rsil. The feeds are now 25 ohm (rsil, stub and strap) and the
returns 0.6 and 0.35 ohm. The power at tt moved from 3.271 mW to 3.268 mW.

2.12 Schematic label on extracted runs
--------------------------------------

signoff's values.csv calls a run "schematic" while any cell of the bench is
one, and the switch, match cells and bench circuits always are, so the first
crossings and mismatch tables labelled extracted-core runs as schematic. The
jobs now read how lna_core was simulated from the cells of each run and
write "core extracted" beside signoff's label.

2.13 Disabled current at -20 C
------------------------------

At -20 C the off bench prints under 1 nA, which signoff takes for a figure
that lacks its unit prefix and leaves out. The crossings job runs the off
bench at 85 C only, where the row is set.

2.14 Stability margin in the network fit
----------------------------------------

The fit first held mu_min at 1.0005 or more with a steep penalty, but near
1 GHz the DC blocks hold mu at about 1.0001 whatever the networks, so the fit
gave gain away for a margin that it could not reach (9.75 dB against
10.30 dB at tt). It now asks for mu above 1.00002, which the row (mu above 1)
needs.

2.15 Reference mirror held at its drain
---------------------------------------

The diode-connected master of the bench reference sat at its gate voltage
while the output sat at the pin, so at slow_cold the output delivered
549.8 uA against 590.4 uA, and every slow_cold figure was taken at 7 % less
current than the pin specifies. The master's drain is now held at the pin
voltage by a controlled source, and its drain current is returned to the
gate. At fast_hot the first operating point settled with the gate at 16 V,
held there by the gate's own tunnelling current into the held drain. The
gate is now clamped under the supply, and the PTAT source cannot pull it
below vss. The bench delivers 700.0, 590.4 and 835.3 uA at tt, slow_cold and
fast_hot, within 0.005 % of 0.7 mA x T / 300.15 K, and the bias bench prints
the error as the row iref_delivered.

2.16 Loop-gain bench on a stand-in load
---------------------------------------

The first feed_loop bench fed the collectors through 25 ohm, as the core
power bench does, and read a phase margin of 59 degrees at fast_hot. On the
macro's own load (match cells, stubs, straps, supply grid) the same
regulator gave 50 degrees (design review, H4). The bench now breaks the loop
inside the whole macro, at the sense input that lna_top_open brings out, and
takes the least margin over every crossing of unity gain up to 300 GHz.

3. Checks of the tools
======================

The kit's poly resistors are OSDI models, so one .noise run was checked for
their thermal noise. With R_B of stage 1 cut to 400 ohm, the noise figure at
140 GHz at tt was 7.99 dB with the kit's rppd, 7.97 dB with an ideal noisy
400 ohm resistor and 7.71 dB with a noiseless one. The rppd makes its
thermal noise.

4. Layout
=========

4.1 Single-cut stacks at the RF ports
-------------------------------------

The first drawing brought each base and collector bar up to its TopMetal2
port through the narrowest stacks, one cut per level. With wire resistance
extracted, each base sat 55 ohm from its port, and the kit's typical stack
gives 9 ohm for every Via1 to Via4 cut. A cascade of the stage
S-parameters (design/match_design.py) showed that 7 ohm in every base and
collector strap costs 3.3 dB at 140 GHz at tt, while the strap inductance
costs nothing that the networks cannot absorb. Each bar is now widened on
Metal1 inside the substrate ring for 15 to 16 Via1 cuts, runs to its port on
Metal2 and Metal3 in parallel, and rises through arrays of 27 to 32 cuts per
level, 8 TopVia1 and 2 TopVia2. The strap is 2.42 ohm at the base and
2.36 ohm at the collector.

4.2 C_E over the HBT
--------------------

C_E was first drawn over its own HBT, which made the emitter ground 3.4 pH.
The bottom plate then lay over the base and collector routes, and the top
plate beside their landings, which put 2.0 fF of coupling to ei and 0.9 fF to
e on every base and collector (6.5 fF in all per node). The cascade showed
that 1 fF more on every base and collector costs 0.73 dB, and 1 pH more on
the emitter grounds 0.08 dB. C_E now starts right behind the HBT, a Metal5
tongue joins the emitter to its bottom plate, and a TopMetal1 neck one
TopVia2 wide returns to the e port. The emitter ground is 5.6 pH, and each
base and collector carries about 5 fF (section 5.2).

4.3 Bypass plates grounded through Metal1
-----------------------------------------

The bypass strips first had their bottom plates (Metal5) on vss, tied down to
thin Metal1 rails through single-cut stacks. The extracted netlist put their
plates 56 to 262 ohm from the vss port, so C_C grounded no stub and C_B held
no vb at 140 GHz: sp_on read -10.9 dB at tt where the cascade of the same
networks read 11.5 dB, and a probe of the node voltages showed vc1 swinging
at half the input. Every bypass strip now has its top plate (TopMetal1) on
vss under one TopMetal2 plane, with TopVia2 down each plate, and its bottom
plate on the node it bypasses. Every plate is within 0.5 ohm of the vss port.

4.4 vc feed down the band
-------------------------

Each vc feed first ran 90 um down TopMetal1 to the foot of its C_C, through
one TopVia2 and two TopVia1, so the stub's RF ground sat 4 ohm from vc, next
to the stub's own 3.8 ohm of Q = 15 loss. The feed now lands on the top end
of C_C's bottom plate between the two bands, through 8 TopVia2 and 24 TopVia1
under a wide island, and the vc strip is 6 um wide below the ports. vc is
0.8 ohm from C_C.

4.5 Shorted vb and vdd
----------------------

C_B starts below the replica's straps and so reaches 13 um further down than
the first band. A vdd bypass strip placed behind the replica in the second
band overlapped it, and LVS reported vb and vdd shorted. That strip was
removed, and the four vdd strips sit at the two ends of both bands.

4.6 Width of the MIM PCell's plate
----------------------------------

The kit's cmim PCell insets its TopMetal1 plate by an amount that jumps with
the width, because it fits a whole array of vias: at 11.3 um the plate is
11.34 um wide, at 11.2 um it is 10.08 um. The vc feeds need 1.64 um of
TopMetal1 spacing on both sides in the gap between strips, so the strips are
11.2 um by 89 um. The script reads the plate from the PCell, because the R_E
bridge first missed a plate that was narrower than assumed and LVS found the
e end of R_E open.

4.7 TopMetal2 rules
-------------------

TopMetal2 wider than 30 um must be slit, and two TopMetal2 lines with over
50 um of parallel run, at least one of them wider than 5 um, must be 5 um
apart (TM2.bR). The vss plane is therefore a comb of 11 um fingers, 5 um
apart, joined along the top of the second band, and its finger beside the
vc3 strip keeps 5 um from it. That finger covers only the right half of the
C_D strip behind the last dummy, so the strip's TopVia2 column runs down the
finger's middle, with every cut 0.5 um inside TopMetal2 (TV2.d).

Failure: the fingers were first 13 um wide with 3 um slots (6 slots against
TM2.bR), and that column ran across the finger's edge, half of each cut
outside TopMetal2 (44 cuts against TV2.d). The sign-off run's DRC passed
both, as did the kit's deck run alone on that drawing (run_drc.py, deep and
flat); they were reported on commit dc1b0fe from outside. The narrower
fingers lengthen the vc loops by 1 to 3 pH, to 84.19, 87.65 and 56.28 pH
(``make gds`` on e13aced, drawn geometry), and lna_top carries them.

4.8 Via arrays
--------------

Arrays of more than 3 by 3 cuts need 0.29 um spacing in one direction, and
cuts snapped one by one to the 5 nm grid came out 0.185 um and 0.215 um. The
script widens the spacing in one direction only and snaps the array's origin.

4.9 vc strips counted as lines
------------------------------

The stubs' RF short was first C_C, at the far end of a 105 um in-core strip
from each vc port, and each stub was held at least as long as that strip at
0.4 pH per um (42 pH). With its return in the vss plane 24 to 56 um away the
strip is a loop of 56 to 88 pH (section 5.1), more than some of the fitted
stubs, and the three stubs shared one ground return through the plane.
Each stub now ends in its own RF short (cap_cmim) in its match cell,
grounded with the network. The strip and C_C carry only the feed, lna_top
holds each strip at its loop inductance, and an 18 ohm rsil in the match
cell damps the feed's resonance near 25 GHz. On the same networks S21 at
140 GHz at tt rose from 10.5 dB to 11.2 dB before they were fitted again.

4.10 Straps redrawn for less node capacitance
---------------------------------------------

The Metal3 base and collector routes ran 0.24 um from the emitter stack and
cost about 0.8 fF a node on their own. They are gone: each pad now reaches
a Metal2 to Metal5 landing of 35 cuts a level under its TopMetal2 port, every
strap metal above Metal2 is a micrometre or more from emitter metal, and a
Metal2 to Metal5 fence hangs from the e neck between the two landings. Each
base and collector holds 3.9 to 4.1 fF where it held 4.9 to 5.2 fF, and the
base-collector coupling fell from 0.189 fF to 0.021 fF. Each emitter now
goes down its own Metal2 to a farm of cuts on the C_E plate, 1.53 ohm where
it was 2.19 ohm, and the replica's emitter is drawn the same way.

Failures on the way: a first landing beside the pad, with TopMetal1 running
6 um up to the port 1.64 um from the e neck, held 4.7 to 5.0 fF a node,
because thick TopMetal1 couples across Magic's 8 um halo, so the lateral
runs stay low and only the landing rises under its port. Cutting the neck
short below the HBT doubled the base-collector coupling to 0.36 fF (about
0.3 dB), because the neck screened the two TopMetal1 pads. Without the fence
the two landings shared 0.17 fF. A Metal3 to Metal5 emitter stack with a
Metal5 tongue added 0.07 fF a node and was dropped. Wider landings, a third
TopVia2 and taller pads moved the gain by under 0.05 dB, as capacitance and
resistance traded evenly.

4.11 R_C feet on the vcc rail
-----------------------------

R_C moved from the vdd rail to a vcc rail, with the vdd rail 5 um under it.
The first draw failed DRC twice: the TopMetal1 pad under each foot's TopVia2
followed the 1 um rsil head and enclosed the via by less than 0.5 um
(TV2.c), and the feet's TopMetal2 pads stood 1.9 um from the vss plane's
fingers (TM2.b asks 2 um). The pad is now at least 2 um wide and the plane
ends 3 um above R_C.

5. Extraction and drawn paths
=============================

5.1 What the extraction leaves out
----------------------------------

Magic extracts capacitance and, with ``parasitics = "rc"``, the resistance of
wires and cuts, but no inductance, and no wire resistance on nets that touch
an npn13G2 (signoff notes this). The base and collector straps are therefore
carried in lna_top by hand, and so is the inductance of the emitter path. The
replica returns its emitter current on vss, which touches every npn13G2, so
its return (drawn like a stage's e path) is not in the extraction, while a
stage's e path (7.7 ohm to R_E) is. The bias bench reads the stage currents
within 2 % of the replica's at tt, so the difference is small.

Every figure below is printed by layout/lna_core.py from the drawn geometry
(``make gds``, build/gds/lna_core.distances), with the kit's typical stack
heights (sg13g2_beol.lyd25) and per-cut resistances (sg13g2_typ.itf). The
partial self-inductance of a straight bar of length l, width w and thickness
t, and the mutual inductance of two parallel filaments a distance d apart,
are taken in pH with lengths in um as

.. math::

   L = 0.2\,l\left[\ln\frac{2l}{w+t} + 0.5 + 0.2235\,\frac{w+t}{l}\right],
   \qquad
   M = 0.2\,l\left[\operatorname{asinh}\frac{l}{d} - \sqrt{1+\frac{d^2}{l^2}} + \frac{d}{l}\right].

The emitter path is the stack from the emitter contact up to Metal5, the
Metal5 tongue to the C_E plate, the TopMetal1 neck back to the e port less
twice the mutual inductance of tongue and neck (they carry opposite
currents), and the three TopVia2 in parallel with their mutual inductance.
A base or collector path is the Via1 rise, the Metal2 and Metal3 route up and
over to the port, and the port stack to TopMetal2.

The table below lists the drawn paths that lna_top and the match cells carry.

.. list-table::
   :header-rows: 1

   * - Path
     - Drawn figure
     - Carried by
   * - Emitter contact to e port
     - 5.61 pH
     - lepath in lna_top (e2, e3 to vss; e1 in series with L_E)
   * - Base bar to b port
     - 4.74 pH, 2.42 ohm
     - lbstrap, rbstrap in lna_top
   * - Collector bar to c port
     - 4.59 pH, 2.36 ohm
     - lcstrap, rcstrap in lna_top
   * - rfin side to b1
     - 36 um (14.4 pH)
     - least lline of lna_match_in
   * - c1 to b2, c2 to b3
     - 8 um (3.2 pH)
     - least lline of lna_match_12 and lna_match_23
   * - c3 to rfout side
     - 20 um (8.0 pH)
     - least lline of lna_match_out
   * - vc port to C_C
     - 102 um (40.8 pH)
     - least lstub of the three stubs

tests/test_drawn_paths.py holds lna_top and the match cells to these figures.

5.2 Node capacitance
--------------------

The table below gives the wiring capacitance of each RF node of the
extracted core (``python3 design/node_caps.py`` on build/extracted/lna_core.spice
after ``make extract``). ei is the emitter, which C_E holds at RF ground, as
it holds e.

.. list-table::
   :header-rows: 1

   * - Node
     - Total
     - To vss
     - Largest couplings
   * - b1
     - 4.91 fF
     - 2.30 fF
     - ei1 1.30 fF, e1 0.70 fF
   * - c1
     - 5.10 fF
     - 2.33 fF
     - ei1 1.32 fF, e1 0.72 fF
   * - b2
     - 5.08 fF
     - 2.28 fF
     - ei2 1.30 fF, e2 0.70 fF
   * - c2
     - 5.10 fF
     - 2.33 fF
     - ei2 1.32 fF, e2 0.72 fF
   * - b3
     - 5.08 fF
     - 2.30 fF
     - ei3 1.30 fF, e3 0.70 fF
   * - c3
     - 5.17 fF
     - 2.64 fF
     - ei3 1.32 fF, e3 0.72 fF

The base-to-collector coupling of the drawing is 0.19 fF in each stage,
against the unit's own Cbc of about 1.7 fF.

5.3 Strap resistance of three metals
------------------------------------

The layout script first priced the route from each bar to its port as three
metals in parallel (Metal2 to Metal4), as it was first drawn, after the
route had become Metal2 with a narrower Metal3. The straps are 2.42 ohm at
the base and 2.36 ohm at the collector, not 2.36 and 2.32 ohm. lna_top
carries the corrected figures, and S21 at 140 GHz at tt moved from 11.16 dB
to 11.13 dB (``make test``, extracted core).

5.4 Strap resistance and inductance solved on the drawing
---------------------------------------------------------

layout/lna_core.py now solves each strap's metal resistance on a grid and
the emitter path's inductance with the mutual inductance of every pair of
bars. Two failures came with it: treating each via array as one conductor
gave no answer where one array lies inside another, so the current is
shared equally among the cuts, and bars in line divided by zero in the
mutual-inductance formula, so they are kept apart by the mean distance
within their section. The new solve counts more of the metal than the old
formula (0.28 ohm against 0.15 ohm), so the printed strap resistance rose
from 2.42 ohm to 2.48 ohm while the cuts fell. The emitter path reads
4.54 pH, of which 0.31 pH is the drawing and the rest the new formula (the
old drawing reads 4.85 pH in it).

6. Model
========

6.1 Model decks without the enable buffer
-----------------------------------------

The model decks first included only the kit's models and the harness, and
ngspice stopped on the unknown sg13g2_buf_1 of the bench's enable driver.
signoff writes the kit cell into the bench's netlist only when the command
bench lists it in cell, so the model bench now lists it, and every deck of
the bench includes that netlist.

6.2 Duty-cycle record with a current source at iref
---------------------------------------------------

The bench's PMOS mirror and kit buffer took seven times the CPU time of the
model in a 140 GHz transient, which puts 100 periods of 1 us near two hours
a corner. A current source in place of the mirror ran fast, but with en low
the model's iref pin takes only 1 nS, so the source kept pushing 0.69 mA
and the off-state supply current read 0.69 mA. The record now feeds iref
from vdd through a resistor that gives the mirror's current into the
enabled model, and en through 100 ohm from a pulse with 50 ps edges.

6.3 Parameters in the control block
-----------------------------------

The duty-cycle deck first computed its stop time from a .param in the
.control block, where ngspice does not see parameters, and the transient
was refused. The deck now passes it with .csparam.

6.4 First-order settling of the model
-------------------------------------

The transistors' supply current rises after a delay of about 3 ns and then
settles within a few nanoseconds. One first-order lag, fitted by least
squares over 200 ns after the edge, gives 9.2 ns at tt and 12.4 ns at
slow_cold, so the model's supply current is still 1.5 % from its final
value 50 ns after the edge at slow_cold, where the transistors read
0.03 %. The same lag turns the model off, so in the duty-cycle record
its supply current tails off for about 50 ns after each falling edge. The
model keeps its one first-order state, so its settling errs on the slow
side.

6.5 Trapezoidal steps in the duty-cycle record
----------------------------------------------

The first duty-cycle record limited the step to 16 a carrier cycle, and its
enabled output read -29.68 dBm at tt, 0.7 dB under the -28.90 dBm that the
model's own AC gain gives for a -40 dBm source. A transient of the model
alone read 10.76 dB of gain at 16 steps a cycle and 11.06 dB at 64, against
11.10 dB in AC. The record now takes 32 steps a cycle, which costs about
twice the time (about an hour a corner), and it prints the AC figure beside
the transient one. Its enabled output still reads 0.26 dB to 0.29 dB under
that figure. The compression records take 64 steps a
cycle.

6.6 Records made from a model that missed
-----------------------------------------

records.py first took the fitted card whenever the model bench printed its
figures. With a slip in lna.va the bench printed a 55 dB error and exited 1,
and the records would still have been written from that card. A corner now
fails when the bench exits non-zero, and the record says so. ``make plots``
ran the model bench with its own call and the same blind spot, so it now
takes its runs from records.py as well.

6.7 Compression point read between levels in dBm
------------------------------------------------

The first reading of the 1 dB point took a straight line between the two
levels around it on the dBm scale. On a tanh limiter with a known answer it
read 0.09 dB low at 2 dB steps, because the gain drop grows about in
proportion to the input power. The reading now interpolates on power in
watts and lands within 0.02 dB, and ``make compression`` was run again
(the input 1 dB point at tt moved from -21.32 dBm to -21.21 dBm).

6.8 Run folder refused by signoff
---------------------------------

records.py first wrote its log of the model bench into the folder that it
gave signoff sim as --out, and signoff refused a folder holding files that
it did not write. The log now sits beside that folder.

6.9 Compression read before the feeds had settled
-------------------------------------------------

The transistor compression deck that fits the limiter, and the transistor
point of ``make compression``, read the output over cycles 50 to 60. Under
drive the stages rectify, the supply current rises 9 to 18 %, and with the
feeds of the time (R_C of 566 ohm on 3.9 pF, 2.2 ns) the gain read up to 1 dB
high. Both decks now run 1540 cycles before the record is read. With the
regulated feed the output settles with a time constant near 2.5 ns at tt and
3 ns at slow_cold, and by cycle 1540 it lies within 0.006 dB of its level
after 3600 cycles (scratch records at 60 mV and 100 mV). ngspice keeps one
largest step for a whole transient, and its own step control over the
settling part left stage 3's collector up to 19 mV off and the gain up to
0.055 dB off, so every cycle takes 64 steps, and KLU keeps the run time
within reason.

6.10 tanh limiter against settled compression
---------------------------------------------

Fitted on settled records at 30, 60 and 100 mV, the one-parameter tanh
compressed 0.12 dB and 0.28 dB more than the transistors at 30 mV and 60 mV
and 0.17 dB less at 100 mV, so the model's input 1 dB point at tt lay 1.1 dB
below the transistors'. The 1 dB point of every corner lies between the
30 mV and 60 mV levels, so the limiter is fitted on those two, and the
100 mV level is no longer run.

7. Pixel
========

The notes below were met while the detector was budgeted, sized, drawn and
put behind the macro. Unless a note names another run, the figures come
from ``signoff sim signoff/pixel.toml BENCH --corner CORNER`` on the
extracted core and the extracted detector, or from ``make det-budget``
(doc/det_budget.csv) on the detector's schematic alone.

7.1 Detector budget
-------------------

The detector was budgeted from its own kit runs before it was drawn: a
transient with a fixed -35 dBm available from 100 ohm into the detector
alone, and .noise on vid_d - vid_s, at tt, slow_cold, fast_hot and the
slow-HBT hot crossing (``make det-budget``). Per watt delivered to its
input, the schematic detector gives 25.1, 27.2, 22.0 and 19.3 kV/W there,
and its own NEP is 3.1, 2.9, 3.5 and 4.6 pW per root hertz. Over an R_L
sweep from 8.5 to 15.7 kohm the detector's own NEP stayed at 2.99 pW per
root hertz at slow_cold, because the shot noise and the base-side thermal
noise scale with R_L as the signal does. R_L therefore sets only the
responsivity, and it was sized up to the slow_cold headroom: at 10 kohm each
collector sits 0.197 V below its base at slow_cold (0.237 V at the slow-HBT
crossing). Above about 15 kohm the slow-HBT crossing loses 17 % of its
efficiency to saturation.

7.2 Load resistor flicker noise
-------------------------------

With 0.5 um wide rppd loads the 1 kHz noise read 94 nV per root hertz
against 60 nV at 1 MHz, because the kit's rppd model carries flicker noise
that falls with area. The loads are now 2 um wide at the same resistance,
and the 1 kHz noise lies within 5 % of the 1 MHz figure. The same run showed
that the poly resistors make thermal noise in .noise.

7.3 Termination read low
------------------------

R_T of 100 ohm read 88 ohm at 140 GHz, because the base of Q_S sits in
parallel with it. At 112 ohm (rsil, 1 um by 15 um) the schematic input reads
99 ohm, the detector's NEP falls 11 % and its responsivity rises 13 %. The
extraction then adds 13 ohm between the input port and R_T (the input via
stack and R_T's contacts) and 6.6 ohm from R_T's foot to vbd, so the drawn
input reads 105.7 ohm and 8.1 fF at tt (det_s11), still -20.1 dB against
100 ohm with 10 fF.

7.4 Slow bias after enable
--------------------------

With C_BD at 1 pF and the second switch's drain capacitance, vbd took 55 ns
to settle at slow_cold and left each video output 0.21 % off 100 ns after
the enable edge. C_BD is now 0.49 pF (2.3 ohm at 140 GHz), and the video
bench reads 0.043 % there.

7.5 Responsivity read on the core's schematic
---------------------------------------------

``signoff sim --schematic`` swaps in the core's schematic as well as the
detector's, which detunes the networks fitted on the extracted core: the
first sizes read 144 kV/W at tt there against 305 kV/W with the core
extracted. Until the detector was drawn, its schematic was simulated behind
the extracted core with 5 fF added on its input in a scratch configuration.

7.6 Operating point at the slow-HBT crossing
--------------------------------------------

On the extracted pixel with slow HBTs at 85 C and 1.08 V, gmin stepping,
source stepping and the transient operating point all failed. The detect
bench now sets reltol to 1e-4, which converges there. Each run prints the
drift of the detector currents over its dark record, and a drift over
0.1 % voids the figure, so an operating point that silently became a
transient one cannot pass. The drift reads 3e-5 % or less at every corner.

7.7 Transient steps for the responsivity
----------------------------------------

At the default reltol, 64 steps a cycle read 479 kV/W at tt against 475 kV/W
converged. detect now runs 128 steps a cycle at reltol 1e-4, and 256 steps
move its figure by 0.15 %. In the video record, Gear integration at 16
steps a cycle damped the 140 GHz carrier in the networks and halved the
rectified current (228 against 476 kV/W). With the trapezoidal rule the
detector current rose by 1.388, 1.471, 1.492 and 1.505 uA at 16, 32, 64 and
128 steps a cycle, so the record runs trapezoidal at 64 steps, within 1 %.

7.8 Delivered power in the budget
---------------------------------

The budget first read the power delivered to the detector behind the bench's
DC block, and it read 3 to 6 % low: the block's recharge current after the
source starts, times the 0.77 V base bias, was counted as power. Read ahead
of the block it gives 296.3 nW against 296.2 nW from the S-parameters.

7.9 ngspice in the pixel decks
------------------------------

Several ngspice habits met in the pixel decks are worked around:

- db() of an exact zero makes no vector, so the power-wave snippet floors
  the reflection at -240 dB.
- The .sp analysis needs two ports, so det_s11 ends its second port in a
  lone matched load.
- .save lines hide onoise_spectrum from the noise plot unless the deck also
  saves it.
- A vector printed from another plot is named like const.tran1.x, which
  signoff does not read, so detect carries the responsivity into its noise
  plots in a shell variable.
- In a .control let, ">" redirects the output to a file, so the noise
  bandwidth snippet compares with gt, lt, ge and le.
- A vector named n is read as the nano suffix.

7.10 Detector drawing
---------------------

The first floor plan put C_BD 27 um below the R_T feet and labelled vbd on a
far TopMetal2 pad. The extraction then put 25 ohm between R_T and C_BD,
which would also add inductance at 140 GHz. C_BD now lies right under the
R_T feet, joined by a field of cuts from Metal2 to Metal5, and vbd is
labelled on Metal2 at the feet, which leaves 6.6 ohm, mostly R_T's own
contacts. DRC found TopMetal1 spacing (TM1.b) where port stacks sat 1.2 um
above a MIM, because the PCell's plate lies 0.18 um inside its MIM; the
stacks now clear the MIMs. A vss TopMetal2 pad 2.7 um from the input line
coupled 0.4 fF to the input, and R_T's copies 0.4 um from R_T coupled
0.35 fF to the replica base. The vss stack was moved 8 um away and the R_T
bodies set 1 um apart, which took the extracted input wiring from 3.60 fF to
3.17 fF. The first extraction named Q_D and Q_RD X10 and X11, which broke
every probe of their currents, so the script keeps the schematic's names.
The vss finger first ended 0.29 um short of the last row of cuts on the
lowest C_L plate (4 cuts against TV2.d, which the sign-off run's DRC passed);
it now reaches down to that plate's edge.

7.11 A layout script that failed silently
-----------------------------------------

Under ``klayout -zz``, sys.exit with a message ends with status 0, so make
went on with a missing or stale GDS. The drawing helpers (layout/drawing.py)
and design/layout_png.py now raise an error, which exits with status 1.

7.12 Disabled current of the second switch
------------------------------------------

The pixel draws 1.83 uA with en low at fast_hot and 85 C against its 2 uA
row. The second lna_switch leaks 0.71 uA of it through iref_det (schematic
switch), because its series device is the macro's 1000 um switch, sized for
0.7 mA of iref and not for the detector's 50 uA. The rest is the macro's
own 1.10 uA. The switch is used as it is, and the margin of 0.17 uA is
stated in the datasheet.

8. Drawn bias blocks and the headroom margin
============================================

The notes below were met while the bias was re-centred for the reference's
headroom and the switch and feed regulator were drawn. The figures come from
``signoff sim signoff/lna.toml BENCH --corner CORNER`` (or the block's own
configuration) on the extracted blocks, unless a note names the schematic.

8.1 Headroom levers
-------------------

The iref headroom read 0.1508 V at slow_cold against the 0.15 V row, and
the route from the pin to vb was in no netlist. The levers were priced on
scratch copies of the schematic core with a 1.5 ohm route (bias, noise and
sp_on with ``--schematic``). Halving both copies of R_B gave 2.5 mV but cost
0.24 dB of S21 and 0.11 dB of noise figure at tt, because R_B loads each
base. R_E at 15, 12, 10 and 6 ohm gave 3.0, 4.6, 5.8 and 7.9 mV, at a cost
of 0.04 dB of S21 and 0.007 dB of noise figure for 6 ohm and about a sixth
more stage-current mismatch. A wider series switch had already been tried
(doc/attempts/iref_headroom.rst) and leaks too much for the pixel, which
carries two switches. R_E became 6 ohm (rsil 2 um by 0.5 um, its least
length) and R_B was kept.

8.2 Replica emitter shorted to vb
---------------------------------

The shorter R_E moved its inner head 4 um to the right, and the replica's
Metal5 run from its emitter farm to that head then crossed the Metal5 column
that fed C_B from the vb rail. LVS found the replica's emitter on vb. The
C_B feed now runs down on Metal2 under the run and steps up to the plate's
edge below R_E.

8.3 R_C heads over the contact limit
------------------------------------

The current-density table of layout/lna_core.py stopped the build: each head
of the 1 um wide R_C has one 0.86 um Cont bar, counted as three contacts,
and 1.16 mA a stage at fast_hot and three sigma is 129 % of the 0.3 mA a
contact of the SG13G2 Process Specification, section 2.15. R_C is now 2 um
by 15.15 um (six contacts a head, 64 %), the same 57 ohm at tt on the kit's
model. Its wider heads hold ten cuts a level where the old ones held two,
so about 12 ohm of cuts left the collector feed and every vbc fell by 7 to
10 mV (to +0.053 V at slow_cold), which the window of -0.15 V to +0.3 V
leaves untouched.

8.4 Switch drawing
------------------

The kit's MOS PCells draw source and drain Metal1 0.16 um wide, because
SG13G2 needs no Metal1 enclosure of Cont, and a Via1 does not fit on it, so
every row of layout/lna_switch.py is widened to 0.26 um. The pmos PCell
draws its pins on the drawing layers as well, and the row finder counted
four rows for one finger until the shapes were merged. Where the NWell tap
column met the tap row, the contact arrays merged into what the deck reads
as a contact bar. The iref and vb plates need 0.6 um apart from Metal2 to
Metal5 (Mn.f) and 5 um on TopMetal2 (TM2.bR), which the clean drawing
passed at 2 um but the width-slip copy did not. The first estimate of the
route (0.14 ohm) counted too little of each row's Metal1 and was 45 % under
the extraction, and counting half a finger a row gives 0.21 ohm against
0.26 ohm extracted. The pull-down carries no DC current but discharges C_B
at up to 1.4 mA at fast_hot, so its rows were widened to 1.6 um.

8.5 Feed regulator drawing
--------------------------

The kit's MOS PCells leave the gates of a multi-finger device apart, so
layout/lna_feed.py draws the poly bars itself, 0.18 um off the other net's
finger ends. The first drawing put every riser at the left edge, which
loaded nsf (the sense follower's output, inside the loop) with 50 fF and
cost 4.5 degrees of phase margin at fast_hot (54.7 against 59.2 degrees on
the schematic), 3.8 of them through nsf. Each riser now sits at the median of its
net's taps, with the mirror over the input pair and the followers beside it,
nsf carries 17 fF and n1 10 fF, and the margin is 57.6 degrees.

8.6 Wire between the switch and the core
----------------------------------------

The review of the re-centred bias found that removing the route budget once
the switch was drawn would leave the wire from the switch's vb pin to the
core's vb port in no netlist, because lna_top is never drawn. At 0.59 mA,
4.6 ohm there would use up the margin over 0.155 V. lna_top keeps 0.5 ohm
for that wire (about 90 um of 2 um TopMetal2), and the switch's extraction
covers the rest of the route.

8.7 Compression transient stalled on the extracted regulator
------------------------------------------------------------

With lna_feed's wire resistance extracted into the macro's benches, the
model bench's compression transient (KLU, trapezoidal steps) stopped with a
timestep too small at tt (at 99 ps, after 7 minutes) and at slow_cold (at
3 ps), with stage 3 or 2 named; fast_hot passed. Scratch runs of its first
52 cycles passed in 3 to 10 s with the regulator's schematic, in 13 s with
its capacitance only, and in 18 s without KLU; with Gear steps and KLU the
45 mV run stalled at 2.9 ns instead. The regulator's wire resistance lies
inside its loop, and bias, feed_loop and wake moved by 0.2 degrees or less
without it, so the macro's benches take lna_feed's capacitance only, and
signoff/lna_feed.toml still judges the block with its resistance.

8.8 Two fault builds at once
----------------------------

The first whole run of signoff/lna.toml with both drawn blocks failed its
faults check: feed_miller_missing's rebuild stopped in the kit's PCell
library with /tmp/bondpad_code_pre.py missing. The library writes and
removes that fixed file while it loads, and switch_width_slip's rebuild was
loading it at the same moment in its own copy. The Makefile now runs every
layout script with a temporary folder of its own under build/tmp.
