===================================
ninsat 140 GHz LNA macro, datasheet
===================================

1. Description
==============

The macro is a 140 GHz low-noise amplifier for the pixel receiver of a
passive millimetre-wave imager on IHP SG13G2. Three common-emitter npn13G2
stages run at 0.7 mA each, a third of the peak-fT current density, with the
base-collector junction slightly forward-biased, from a 1.2 V supply. A
one-unit replica fed by a reference current sets every stage current through
its base resistor. The collector resistors R_C hang from a rail vcc, which a
small regulator (lna_feed) holds at the replica's base voltage vb, so the
drop of each stage current across its R_C sets its base-collector voltage
whatever the supply. An sg13_lv switch network opens the reference path,
pulls the bases low and turns the regulator off when en is low, and the
macro wakes within 50 ns.

The core (four HBTs, their bias resistors and every capacitor), the bias
switch and the feed regulator are drawn by layout/lna_core.py,
lna_switch.py and lna_feed.py and extracted into every bench. The matching
networks lie outside the drawn blocks and are modelled as lumped lines and
inductors with a Q of 15.
A Verilog-A model (model/lna.va) is fitted to the transistors at each corner.
The imager's pixel, the macro followed by a drawn square-law detector, is
described in section 10.

2. Block diagram
================

The signal path runs left to right, and the bias path below it.

::

            vdd -- lna_feed (vcc held at vb) -- vcc -- R_C x3 -- vc1..vc3 (C_C to vss) -- feed -- stub ends
                  |
 rfin - M_IN - Q1 (R_E||C_E, L_E) - M_12 - Q2 (R_E||C_E) - M_23 - Q3 (R_E||C_E) - M_OUT - rfout
                  | R_B            | R_B                | R_B
                  +----------------+-------- vb --------+  (C_B to vss)
                                              |
 iref --- lna_switch (PMOS series, NMOS pull-down, inverter) --- en
                                              |
                                  replica Q_R (R_B, R_E)

3. Pins
=======

The macro has the pins below. Voltages are with respect to vss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - rfin
     - RF input
     - 50 ohm source, AC-coupled by a cap_cmim
   * - rfout
     - RF output
     - into the detector input (100 ohm with 10 fF), AC-coupled
   * - vdd
     - supply
     - 1.2 V, 1.08 V to 1.32 V
   * - vss
     - ground
     - substrate, bypass and emitter returns
   * - iref
     - bias input
     - 0.7 mA at 27 C, proportional to absolute temperature, sourced into the pin
   * - en
     - digital input
     - 1.2 V CMOS, high enables, low powers down

The iref pin sits at vb, the replica's collector, plus the drop of the
series switch and of the route to vb, 0.88 V at tt and 0.92 V at slow_cold
(bias bench of the run named in section 5, extracted blocks). With mismatch
the pin stands on average 0.1585 V below the vdd node at slow_cold, with a
sigma of 4.6 mV over 200 samples (section 7), and some parts stand lower
than the least of those samples, so a reference source that holds its
current only down to 0.145 V of headroom starves some parts at 1.08 V and
-20 C. The source must be powered from the macro's vdd and must never
drive the pin above it. When the macro is disabled the pin rises to vdd,
and the source must then stop without harm.

The core's ports lie on its top edge as TopMetal2 pads, 2 um wide with 2 um
between them, in the order below from left to right. The gaps are those that
``make gds`` prints from the drawn layout. The core is 96 um by 226 um
(21686 um2, ``signoff run signoff/lna_core.toml`` in the run named in
section 5).

.. list-table::
   :header-rows: 1

   * - Port group
     - Pads
     - Gap
   * - vss, vb
     - over the first dummy and the replica
     -
   * - Stage 1
     - b1, e1, c1, vc1
     - 36 um from the left edge to b1
   * - Stage 2
     - b2, e2, c2, vc2
     - 8 um from c1 to b2
   * - Stage 3
     - b3, e3, c3, vc3
     - 8 um from c2 to b3, 20 um from c3 to the right edge
   * - vss
     - over the last dummy
     -

vdd and vcc are TopMetal2 rails along the bottom edge: vcc joins the feet
of the three R_C, and vdd, 5 um below it, the vdd bypass strips. Both are
labelled at the left end of their rail.

4. Operating conditions
=======================

The macro is specified over the conditions below. The three corners of the
sign-off are tt (typical, 1.2 V, 27 C), slow_cold (ss MOS, worst-case
passives and HBTs, 1.08 V, -20 C) and fast_hot (ff MOS, best-case passives
and HBTs, 1.32 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Reference current into iref
     - 590.4 uA (-20 C)
     - 700.0 uA (27 C)
     - 835.3 uA (85 C)
   * - Source impedance at rfin
     -
     - 50 ohm
     -
   * - Load at rfout
     -
     - 100 ohm with 10 fF
     -

The reference current is 0.7 mA x T / 300.15 K. The benches' PTAT mirror
delivers it within 0.005 % at every corner in the bias bench of the run
named in section 5 (row iref_delivered), and within 1 % at every crossing
(section 7).

5. Electrical characteristics
=============================

The table below gives the figures of ``signoff run signoff/lna.toml -j 4``
and ``signoff run signoff/lna_core.toml`` (SIGNOFF PASS) in a clean clone
of commit b9a4c60 (section 12). Every
transistor figure comes from the drawn and extracted core, bias switch and
feed regulator (the regulator with its capacitance only, its wire
resistance lying inside its loop), with the match networks and the bench
circuits as schematics, because they are never drawn. signoff labels such
runs "schematic" as soon as one block is. Figures marked "model" come from
the Verilog-A model of the same run, and "bench" from the bench reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source
   * - S21 at 140 GHz
     - at least 15 dB at tt
     - 12.48 dB
     - 9.04 dB
     - 16.01 dB
     - extracted
   * - S21, least from 130 to 150 GHz
     - at least 12 dB
     - 10.33 dB
     - 7.10 dB
     - 13.64 dB
     - extracted
   * - S11, greatest from 130 to 150 GHz
     - at most -7 dB
     - -13.98 dB
     - -14.22 dB
     - -12.30 dB
     - extracted
   * - Noise figure at 140 GHz
     - at most 10 dB
     - 6.92 dB
     - 7.36 dB
     - 6.60 dB
     - extracted
   * - mu, least from 1 to 300 GHz, enabled
     - above 1
     - 1.000041
     - 1.000044
     - 1.000039
     - extracted
   * - mu, least from 1 to 300 GHz, disabled
     - above 1
     - 1.000046
     - 1.000048
     - 1.000044
     - extracted
   * - mu, least where abs(S11) and abs(S22) are under 0.9, enabled
     - reported
     - 1.111 at 266 GHz
     - 1.110 at 270 GHz
     - 1.111 at 263 GHz
     - extracted
   * - mu, least where abs(S11) and abs(S22) are under 0.9, disabled
     - reported
     - 1.113 at 202 GHz
     - 1.111 at 95 GHz
     - 1.113 at 105 GHz
     - extracted
   * - mu, least from 130 to 150 GHz, enabled and disabled
     - reported
     - 3.44, 1.71
     - 3.44, 1.96
     - 3.30, 1.50
     - extracted
   * - DC power, settled
     - at most 4 mW at tt
     - 3.41 mW
     - 2.56 mW
     - 4.51 mW
     - extracted
   * - Supply current error 50 ns after enable
     - at most 2 %
     - 0.079 %
     - 0.096 %
     - 0.091 %
     - extracted
   * - Supply current error 50 ns after enable, ss, 1.32 V, -20 C (own row)
     - at most 2 %
     -  
     - 0.17 %
     -  
     - extracted
   * - Supply current, disabled, at 85 C
     - at most 2 uA
     - 0.27 uA
     - 0.07 uA
     - 1.09 uA
     - extracted
   * - Stage currents
     -  
     - 689 to 691 uA
     - 581 to 583 uA
     - 821 to 824 uA
     - extracted
   * - Reference current against 0.7 mA x T / 300.15 K (own row)
     - within 1 %
     - -0.000 %
     - -0.002 %
     - -0.000 %
     - bench
   * - vdd node less the iref pin (own row)
     - at least 0.15 V
     - 0.316 V
     - 0.158 V
     - 0.485 V
     - extracted
   * - Base-collector voltage, stages 1, 2, 3 (own rows)
     - -0.15 V to 0.3 V
     - +0.059, +0.059, +0.059 V
     - +0.053, +0.053, +0.053 V
     - +0.069, +0.069, +0.069 V
     - extracted
   * - Feed regulator phase margin (own row)
     - at least 45 degrees
     - 61.3 degrees
     - 68.4 degrees
     - 57.8 degrees
     - extracted
   * - Kick response, late over early peak (own row)
     - at most 0.25
     - 0.013
     - 0.016
     - 0.009
     - extracted
   * - Model S21 at 140 GHz against the transistors
     - within 0.5 dB
     - 0.003 dB
     - 0.000 dB
     - 0.002 dB
     - model

The specification bounds the DC power at tt only. At fast_hot the supply is
10 % higher and the PTAT reference 19 % higher than at tt, so the power is
4.51 mW. The core alone, with vcc tied to vdd, draws 3.40 mW at tt on its
own power bench (signoff/lna_core.toml). The stage currents run within 2 %
of the reference current (design notes, section 5.1).

The locked mu rows take the least mu from 1 to 300 GHz, which lies at the
low end of the sweep, where the DC blocks reflect almost everything and mu
tends to 1 for any passive two-port. The stability margin is therefore
also given as the least mu where both abs(S11) and abs(S22) are under 0.9.
That figure is about 1/0.9 at every corner, because the least lies where
abs(S22) just reaches 0.9 while abs(S12 S21) is small, so the least mu
from 130 to 150 GHz is given as well.

5.1 Collector feed regulator
----------------------------

lna_feed holds vcc at vb with two matched NMOS source followers into an
NMOS pair with a PMOS mirror load, and a 300 um by 0.13 um sg13_lv PMOS pass
device from vdd, compensated by 0.6 pF (a 20 um square cap_cmim) from its
gate to vcc. Its bias comes from vdd through rhigh. With en low the pass
device is fully on, so vcc stands at vdd, and the followers, pair and bias
carry no current. It is drawn by layout/lna_feed.py: the followers, the
input pair and the mirror load are each a common-centroid pair between
dummies, the tail and the follower sinks stand in one row with the bias
device, and the pass device is one 30-finger array with 2.4 um vdd and vcc
straps up to TopMetal2. Its sense input vs has its own wire and pin, and
lna_top joins it to vcc at the core's vcc port. The table below gives its
loop on the macro's own load (feed_loop bench, loop broken at the sense
input) in the run named in section 5, and its offset on a bench load alone
(``signoff run signoff/lna_feed.toml``, extracted with wire resistance,
vs tied to vcc at a load of three stage currents).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Loop gain at 1 kHz
     -
     - 49.0 dB
     - 41.6 dB
     - 51.7 dB
   * - Unity-gain frequency
     -
     - 43 MHz
     - 28 MHz
     - 54 MHz
   * - Phase margin (own row)
     - at least 45 degrees
     - 61.3 degrees
     - 68.4 degrees
     - 57.8 degrees
   * - vcc less vb, regulator alone (own row)
     - within 20 mV
     - +0.55 mV
     - -4.85 mV
     - +5.34 mV

5.2 Bias switch
---------------

lna_switch is drawn by layout/lna_switch.py. The series switch is one
100-finger sg13_lv PMOS array, 1000 um by 0.2 um, with iref on plates from
Metal2 to TopMetal2 over one half of the array and vb on plates over the
other half, so the route from the iref pin through the switch to its vb pin
is extracted (0.26 ohm beside the channel). The pull-down and the inverter
stand in a column at its left end. lna_top adds 0.5 ohm for the wire from
the switch's vb pin to the core's vb port, which lies between the blocks.
The table below gives the switch alone (``signoff run
signoff/lna_switch.toml``, extracted, the bench reference on iref and a
copy of the replica on vb).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Supply current, disabled, 85 C (own row)
     - at most 0.8 uA
     - 0.17 uA
     - 0.04 uA
     - 0.74 uA
   * - Drop from iref to vb at the reference current (own row at slow_cold)
     - at most 4 mV at slow_cold
     - 4.43 mV
     - 3.43 mV
     - 5.62 mV

5.3 Drawn blocks and current density
------------------------------------

Every block but the lumped networks is drawn by a script, checked by the
kit's DRC and by LVS, and simulated extracted in every bench. The table
below gives each drawn block (``make gds`` and ``signoff run`` on its own
configuration, in the run named in section 5).

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size
     - Area
     - Most used DC path at fast_hot
   * - lna_core
     - layout/lna_core.py
     - 96.0 um by 225.9 um
     - 21686 um2
     - R_C and R_E head contacts, 62 %
   * - lna_switch
     - layout/lna_switch.py
     - 64.2 um by 19.5 um
     - 1252 um2
     - pull-down Metal1 rows at their discharge peak, 87 %
   * - lna_feed
     - layout/lna_feed.py
     - 59.8 um by 39.7 um
     - 2375 um2
     - vdd strap of the pass device, Metal2 to Metal5, 73 %
   * - lna_det
     - layout/lna_det.py
     - 37.7 um by 87.5 um
     - 3297 um2
     - collector jogs, Metal3, 8 %

Each script prints every DC path of its block with its current at
fast_hot, its current per cut and per micrometre of metal, and the limit
at 85 C, and stops before writing its GDS if a path is over it
(build/gds/CELL.density). The limits are those of the SG13G2 Process
Specification, section 2.15 (Maximum Current Densities), rated for 11 years
at 105 C: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 and 16 mA/um
on the top metals, 0.3 mA a contact, 0.4 mA a via up to Via4, 1.4 mA a
TopVia1 and 10 mA a TopVia2. The kit's layout rules give no current limits.
A resistor's head is one bar of Cont and is counted as the 0.16 um contacts
that fit along it. A stage is taken at 1.11 mA, its mean plus three sigma
at fast_hot (section 7), the reference at 0.835 mA, and each detector
branch at 0.085 mA.

6. Curves
=========

The curves are drawn by ``make plots`` from sp_on, noise and wake on the
extracted core, from the model bench and from the compression records. They
were last drawn on commit d1fdd01, before the bias was re-centred and the
switch and regulator were drawn, and ``make plots`` was not run again
because it repeats the model bench and the compression records (section
9). The figures of section 5 move by 0.04 dB or less in S21 and noise
figure since then. The
layout pictures are drawn by ``make layout-png`` from the GDS of commit
0fb712b.

.. image:: img/sparameters.png

.. image:: img/noise.png

The supply current after the enable edge settles within 2 % by about 30 ns
at tt, 35 ns at fast_hot and 45 ns at slow_cold, while the feed regulator
brings vcc down from vdd (wake transient of ``make plots``, extracted core).

.. image:: img/wake.png

In the run named in section 9.1 the model follows the extracted core's S21
within 0.02 dB from 130 to 150 GHz, and the picture shows the same from
100 to 200 GHz.

.. image:: img/model_s21.png

.. image:: img/compression.png

The drawn core is placed as one row: dummy, replica, Q1, Q2, Q3, dummy, with
C_E, C_C, C_B and the vdd bypass as strips behind it.

.. image:: img/lna_core_layout.png

The switch is one 100-finger array under its iref and vb plates, with the
pull-down and the inverter at its left end.

.. image:: img/lna_switch_layout.png

The regulator holds its matched pairs in three rows on the left and the pass
device and the Miller capacitor on the right.

.. image:: img/lna_feed_layout.png

7. Mismatch and crossings
=========================

The mismatch run (``make mismatch`` on commit e5e209f, 4983 s, fixed seeds,
core, switch and feed regulator extracted, doc/mismatch.csv) gives the
spread below: 20 samples of the gain and noise and 200 of the power at tt,
and 200 samples of the bias at slow_cold and fast_hot, where the
base-collector voltage and the iref headroom are judged at mean plus and
minus three sigma. Bias currents are untrimmed. Both this run and the
crossings run took the feed regulator with its wire resistance extracted,
as commit e5e209f did, and the sp benches of the working tree already
printed mu_band_min (commit 87cc52e), which moves no other figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples
     - Mean
     - Sigma
     - Least to greatest
     - Mean less to plus three sigma
   * - S21 at 140 GHz
     - tt
     - 20
     - 12.14 dB
     - 0.35 dB
     - 11.45 dB to 12.76 dB
     - 11.11 dB to 13.18 dB
   * - Noise figure at 140 GHz
     - tt
     - 20
     - 6.89 dB
     - 0.23 dB
     - 6.39 dB to 7.36 dB
     - 6.20 dB to 7.59 dB
   * - DC power
     - tt
     - 200
     - 3.40 mW
     - 0.22 mW
     - 2.87 mW to 4.06 mW
     - 2.75 mW to 4.06 mW
   * - vdd node less the iref pin
     - slow_cold
     - 200
     - 0.1585 V
     - 4.6 mV
     - 0.1456 V to 0.1704 V
     - 0.1446 V to 0.1724 V
   * - Base-collector voltage, stage 1
     - slow_cold
     - 200
     - 0.0524 V
     - 6.2 mV
     - 0.0394 V to 0.0684 V
     - 0.0338 V to 0.0709 V
   * - Base-collector voltage, stage 2
     - slow_cold
     - 200
     - 0.0525 V
     - 5.9 mV
     - 0.0387 V to 0.0689 V
     - 0.0347 V to 0.0702 V
   * - Base-collector voltage, stage 3
     - slow_cold
     - 200
     - 0.0531 V
     - 6.3 mV
     - 0.0337 V to 0.0697 V
     - 0.0342 V to 0.0720 V
   * - Base-collector voltage, stage 1
     - fast_hot
     - 200
     - 0.0685 V
     - 8.5 mV
     - 0.0489 V to 0.0909 V
     - 0.0429 V to 0.0940 V
   * - Base-collector voltage, stage 2
     - fast_hot
     - 200
     - 0.0687 V
     - 8.2 mV
     - 0.0497 V to 0.0921 V
     - 0.0442 V to 0.0932 V
   * - Base-collector voltage, stage 3
     - fast_hot
     - 200
     - 0.0696 V
     - 8.9 mV
     - 0.0426 V to 0.0925 V
     - 0.0430 V to 0.0962 V
   * - Collector current, stage 1
     - fast_hot
     - 200
     - 817 uA
     - 86.4 uA
     - 575 uA to 1055 uA
     - 558 uA to 1076 uA
   * - Collector current, stage 2
     - fast_hot
     - 200
     - 820 uA
     - 82.6 uA
     - 630 uA to 1047 uA
     - 572 uA to 1068 uA
   * - Collector current, stage 3
     - fast_hot
     - 200
     - 827 uA
     - 92.9 uA
     - 584 uA to 1069 uA
     - 548 uA to 1106 uA


Every base-collector voltage holds the -0.15 V to +0.3 V window at three
sigma with more than 0.18 V to spare. The iref headroom at three sigma is
0.1446 V against 0.15 V, listed in section 11. The power's mean plus two
sigma is 3.84 mW, and one of the 200 samples draws more than 4 mW
(4.06 mW), against the 4 mW that the specification sets for the nominal
part. The stage currents at fast_hot reach 1.106 mA at mean plus three
sigma, which the current-density tables of section 5.3 take as 1.11 mA.

The crossings run (``make crossings`` on commit e5e209f, 4364 s, core,
switch, feed regulator and detector extracted, doc/crossings.csv) runs every
bench at the six crossings below. The S21 band row misses 12 dB at four of
them, as it does at slow_cold and tt, and is listed in section 11. Every
other bounded figure (S11, noise figure, mu, wake, disabled current, iref
headroom, reference current, base-collector window, feed regulator phase
margin, kick) holds at every crossing. The iref headroom is least at
passives_fast, 0.1593 V. These are figures of the nominal part; with
mismatch, S11 with ff, best-case passives and HBTs at 1.32 V and -20 C, and
the noise figure with ss, worst-case passives and HBTs at 1.08 V and 85 C,
are worse than their limits in some samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Kit corners
     - vdd, temperature
     - S21 at 140 GHz
     - S21, 130 to 150 GHz
     - Noise figure
     - DC power
     - Feed phase margin
     - iref headroom
   * - slow_cold_high
     - ss, all wcs
     - 1.32 V, -20 C
     - 9.05 dB
     - 7.11 dB
     - 7.36 dB
     - 3.16 mW
     - 61.8 degrees
     - 0.3977 V
   * - fast_hot_low
     - ff, all bcs
     - 1.08 V, 85 C
     - 16.00 dB
     - 13.63 dB
     - 6.60 dB
     - 3.66 mW
     - 61.8 degrees
     - 0.2452 V
   * - hbt_wcs_hot_low
     - tt, HBT wcs
     - 1.08 V, 85 C
     - 5.35 dB
     - 3.80 dB
     - 9.75 dB
     - 3.62 mW
     - 67.0 degrees
     - 0.2049 V
   * - hbt_wcs_hot_high
     - tt, HBT wcs
     - 1.32 V, 85 C
     - 5.37 dB
     - 3.81 dB
     - 9.75 dB
     - 4.45 mW
     - 61.7 degrees
     - 0.4442 V
   * - passives_slow
     - ff, passives wcs, HBT bcs
     - 1.32 V, 85 C
     - 15.87 dB
     - 13.33 dB
     - 6.47 dB
     - 4.46 mW
     - 62.7 degrees
     - 0.4832 V
   * - passives_fast
     - ss, passives bcs, HBT wcs
     - 1.08 V, -20 C
     - 8.89 dB
     - 7.20 dB
     - 7.57 dB
     - 2.57 mW
     - 65.7 degrees
     - 0.1593 V

8. Model
========

8.1 Equations
-------------

model/lna.va has the macro's pins (rfin, rfout, vdd, vss, iref, en) and is
compiled with OpenVAF (``make model`` writes build/model/lna.osdi). Its
parts are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters
   * - Input impedance
     - series R, L, C from rfin to vss, noiseless
     - r_in, l_in, c_in
   * - S21
     - sum of six second-order sections (a_k s w_k + b_k w_k^2)/(s^2 + s w_k/q_k + w_k^2), w_k = 2 pi f_k, driven by V(rfin)
     - f1 to f6, q1 to q6, a1 to a6, b1 to b6
   * - Noise
     - white input-referred voltage at the sensed input, V^2/Hz
     - sv_in
   * - Compression
     - open-circuit output v_sat tanh(y/v_sat)
     - v_sat
   * - Output impedance
     - R, L and C in parallel, in series with a DC block; the resistor makes thermal noise
     - r_out, l_out, c_out, c_blk
   * - Bias state
     - tau_bias dx/dt = s(en) - x, s = (1 + tanh((V(en) - V(vdd)/2)/en_width))/2
     - tau_bias, en_width
   * - Supply current
     - idd_off + x (idd_on - idd_off), fading below 0.1 V of supply
     - idd_on, idd_off
   * - iref pin
     - conductance g_iref_off + x/r_iref to vss
     - r_iref, g_iref_off

The bias state x scales the output, so with en low the model has no gain,
no amplified noise and only its output network's thermal noise. The model
uses no transition, timer, cross, idtmod or absdelay.

8.2 Fit
-------

The model bench (``signoff sim signoff/lna.toml model --corner CORNER``,
model/bench.py) runs the transistor decks in model/decks/ through the
netlist that signoff writes for the corner, fits the parameters
(model/fit.py), compiles lna.va, simulates it in the same bench circuits and
prints the comparison: the S21 error at 140 GHz that the model row judges,
and from 130 to 150 GHz the largest S21 error in dB and in phase and the
largest S11 and S22 errors. Its run folder holds the fitted card as
model.spice. The fit takes:

* the port impedances from S11 and S22 of the transistors from 100 to
  200 GHz,
* the sections by vector fitting of S21 divided by the model's own port
  terms, from 1 to 300 GHz, with the band weighted three times,
* sv_in from the transistors' noise figure at 140 GHz,
* v_sat from a transient of the transistors at 140 GHz at a 45 mV source
  level near the 1 dB point, read over its last 10 cycles after 1540
  cycles, against a 1 mV level read after 50 cycles (section 9.1),
* idd_on, idd_off, tau_bias and r_iref from the wake transient.

en_width (0.05 V) and g_iref_off (1 nS) are fixed. The model bench runs of
``make compression`` compare the fitted model with the transistors from 130
to 150 GHz as below (S11 and S22 errors are magnitudes of the complex
difference).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 error, dB
     - S21 error, phase
     - S11 error
     - S22 error
   * - tt
     - 0.014 dB
     - 0.08 degrees
     - 0.18
     - 0.13
   * - slow_cold
     - 0.012 dB
     - 0.10 degrees
     - 0.15
     - 0.10
   * - fast_hot
     - 0.019 dB
     - 0.10 degrees
     - 0.24
     - 0.17

The input and output impedances are three- and four-element fits, so S11
and S22 follow the transistors less closely than S21, which absorbs their
error in its sections. The table below gives the fitted values at tt from
the model bench run of ``make compression`` on the sources of commit
0414325 (extracted core).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
   * - r_in, l_in, c_in
     - 49.6 ohm, 48.5 pH, 20.1 fF
   * - r_out, l_out, c_out, c_blk
     - 202 ohm, 76.8 pH, 8.5 fF, 21.7 fF
   * - Sections in the band (f_k, q_k)
     - 126.6 GHz 5.2, 143.5 GHz 2.7, 178.7 GHz 2.6, 212.0 GHz 2.4
   * - sv_in
     - 8.1e-19 V^2/Hz
   * - v_sat
     - 0.34 V
   * - idd_on, idd_off
     - 2.14 mA, 22 nA
   * - tau_bias
     - 8.8 ns
   * - r_iref
     - 1.27 kohm

8.3 Use
-------

Load the compiled model with ``pre_osdi`` in the deck's control block and
instantiate it as an OSDI device with a fitted card::

    nlna   rfin   rfout vdd   0     iref  en    lna_fitted
    .include model.spice

The model reproduces S21, the noise figure and the supply current of the
fitted corner. It leaves out S12, the noise figure's slope with frequency,
and any dependence on vdd or temperature away from the fitted corner. With
en low it keeps its enabled port impedances and passes nothing, where the
transistors gave S11 of -4.5 dB, S22 of -9.6 dB and S21 of -30.9 dB at
140 GHz at tt (a scratch run of the model bench's S-parameter deck with en
low, extracted core, before the regulated collector feed and the redrawn
straps; it was not run again). Its supply current rises and falls with one
lag (8.8 ns at tt, 11.0 ns at slow_cold, 7.1 ns at fast_hot), slower than
the transistors' (design notes 6.4). In the model bench runs of ``make
compression`` its settled power matches the transistors', and its supply
current is 0.26 % from its final value 50 ns after the edge at tt and 0.80 %
at slow_cold.

9. Records from the model
=========================

The compression records below and the fitted values of section 8.2 were
made by ``make compression`` on commit 0414325, and the duty-cycle record
by ``make duty-cycle`` and committed in 17c1b30, both before R_E and R_C
were redrawn and the switch and regulator were drawn, and were not made
again. On the current blocks the transistor sweep at tt takes about five
minutes a level, over an hour for its thirteen levels, and a run of it
begun on commit 0fb712b was stopped after four. The model row of section 5
comes from the current blocks, and S21 at 140 GHz has moved by 0.04 dB or
less at every corner since those records.

9.1 Compression
---------------

``make compression`` (model/records.py) fits the model at each corner with
the model bench and sweeps the available source power at 140 GHz from
-56 dBm to -6 dBm in 2 dB steps (doc/records/compression.csv and
compression_levels.csv). A transistor sweep from -36 dBm to -12 dBm on the
extracted core runs beside it at tt.

Under drive the stages rectify, the supply current rises by 9 to 18 %, and
the feed regulator takes up the extra collector current with its loop. The
output settles with a time constant near 2.5 ns at tt and 3 ns at slow_cold
(design notes 6.9). Every compressed transistor level, in the sweep and in
the model bench's fit, therefore runs 1540 cycles (11 ns) at 64 steps a
cycle and then records 20 more, of which the last 10 are read; by then the
output lies within 0.006 dB of its level after 3600 cycles. The model has no
bias network, so each model level runs 60 cycles and is read over the last
10. The limiter is fitted at one level of 45 mV near the 1 dB point (design
notes 6.10).

The table below gives the records of ``make compression`` on the sources of
commit 0414325. The model rows come from the model fitted at each corner to
transistor runs on the extracted core, and the transistor row from the
extracted core itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - Small-signal gain
     - Input 1 dB point
     - Output 1 dB point
   * - tt
     - model
     - 12.43 dB
     - -21.8 dBm
     - -10.4 dBm
   * - tt
     - transistors
     - 12.41 dB
     - -21.7 dBm
     - -10.3 dBm
   * - slow_cold
     - model
     - 9.00 dB
     - -20.5 dBm
     - -12.5 dBm
   * - fast_hot
     - model
     - 15.94 dB
     - -24.9 dBm
     - -10.0 dBm

At tt the model's input 1 dB point lies 0.1 dB under the transistors', and
its output follows theirs within 0.03 dB up to -18 dBm of input. Deeper in
compression the transistors limit harder than one tanh: at -16 dBm the model
gives 0.3 dB more output, and at -12 dBm 1 dB more.

9.2 Duty cycle
--------------

``make duty-cycle`` (model/records.py) runs the fitted model for 100 periods
of 1 us with en high for the first 100 ns of each, and a constant 140 GHz
source at -40 dBm (doc/records/duty_cycle.csv). The reference current comes
through a resistor from vdd that gives the bench mirror's current into the
enabled model (design notes 6.2).

The table below gives the record at each corner. Output powers are into the
100 ohm detector, averaged over the whole record, over the enabled windows
from 50 ns after each rising edge, and over the disabled windows from 50 ns
after each falling edge to the next rising edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean supply current
     - Supply current, disabled
     - Mean output power
     - Output power, enabled
     - Model's AC figure
     - Output power, disabled
   * - tt
     - 0.274 mA
     - 0.15 uA
     - -39.6 dBm
     - -29.2 dBm
     - -28.9 dBm
     - -98.7 dBm
   * - slow_cold
     - 0.218 mA
     - 0.59 uA
     - -43.6 dBm
     - -33.1 dBm
     - -32.8 dBm
     - -89.4 dBm
   * - fast_hot
     - 0.339 mA
     - 0.05 uA
     - -35.5 dBm
     - -25.2 dBm
     - -24.9 dBm
     - -110.6 dBm

The mean supply current is a tenth of the enabled current, with the model's
lag after each edge. The enabled output reads 0.26 dB to 0.29 dB under the
model's own AC figure, because the transient takes 32 trapezoidal steps a
carrier cycle (design notes 6.5). With en low the model's output is off, 56
to 86 dB under its enabled level, and least so at slow_cold, where its lag
is slowest. The disabled macro would pass about
-71 dBm at tt through its -30.9 dB of feedthrough, which the model leaves
out (section 8.3). The disabled supply current is the tail of the model's
lag; the transistors' own disabled current is in section 5.

10. Pixel
=========

The imager's pixel is the macro followed by a square-law detector, lna_det,
which shares the macro's bias and power-down scheme. The detector is drawn
by layout/lna_det.py and extracted, and pixel_top connects lna_top, a
second lna_switch and lna_det. The macro and its rows are unchanged.

The signal detector Q_S is one npn13G2 unit whose base is the detector
input, terminated by R_T to the bias node vbd, which C_BD holds at RF
ground. A replica Q_RD, diode-connected through a copy of R_T, carries
iref_det and sets vbd, so Q_S and the dark detector Q_D each run at the
replica's current. Every emitter goes straight to vss, because degeneration
at video frequencies would divide the rectified current. Each collector is
loaded by R_L from vdd and by C_L to vss, which shorts the carrier. The
video output is vid_d - vid_s, so the dark detector takes out the common
bias, supply and temperature drift. The second lna_switch opens iref_det and
pulls vbd low when en is low, as the first does for the macro's vb.

::

 rfin - lna_top - rfout -+- R_T (112 ohm) -+
                         |                 vbd -- C_BD to vss
                         Q_S (signal)      |
                                           +-- Q_RD (replica, diode-connected through an R_T copy)
 iref_det - lna_switch (second copy) ------+
                         Q_D (dark) - R_T copy - vbd
 vdd - R_L - vid_s (C_L to vss) = collector of Q_S
 vdd - R_L - vid_d (C_L to vss) = collector of Q_D

10.1 Pins and parts
-------------------

The pixel has the pins below. Each video output is loaded by the readout's
0.2 pF sampling capacitor in every bench.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - rfin, vdd, vss, iref, en
     - as the macro
     - section 3
   * - iref_det
     - bias input
     - 50 uA at 27 C, proportional to absolute temperature, sourced into the pin; 0.256 V of headroom at slow_cold
   * - vid_s, vid_d
     - video outputs
     - collectors of Q_S and Q_D, read as vid_d - vid_s

The detector's parts are the kit's, sized as below.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Value
     - Reason
   * - Q_S, Q_D, Q_RD, two dummies
     - npn13G2, Nx = 1
     - 50 uA each at 27 C
     - the replica's current, 1:1
   * - R_T and two copies
     - rsil, 1 um by 15 um
     - 112 ohm
     - with the base beside it the input reads close to 100 ohm at 140 GHz
   * - R_L, two
     - rppd, 2 um by 77 um
     - 10 kohm
     - responsivity up to the slow_cold headroom; the width keeps flicker noise under the 1 kHz floor
   * - C_L, two
     - cap_cmim, 18 um square
     - 0.49 pF
     - carrier short, 7 ns video time constant with the readout's 0.2 pF
   * - C_BD
     - cap_cmim, 18 um square
     - 0.49 pF
     - 2.3 ohm at 140 GHz, settles within 41 ns of the enable edge

10.2 Characteristics
--------------------

The table below gives the figures of ``signoff run signoff/pixel.toml``
(SIGNOFF PASS) and ``signoff run signoff/lna_det.toml`` (SIGNOFF PASS) in
the clean clone of commit b9a4c60 named in section 12. The rows are the
project's own, because the specification names the pixel as later work.
Every figure comes from the extracted core, switches, feed regulator and
detector, with the match networks and the bench circuits as schematics. The
detector's input reflection comes from lna_det alone. The source drives
rfin from 50 ohm, and the responsivity and NEP are referred to the power
available at rfin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Detector input reflection against 100 ohm with 10 fF, greatest from 130 to 150 GHz
     - at most -10 dB
     - -20.1 dB
     - -21.5 dB
     - -18.0 dB
   * - Responsivity at 140 GHz, to vid_d - vid_s
     - at least 100 kV/W
     - 479 kV/W
     - 238 kV/W
     - 932 kV/W
   * - NEP at 1 MHz
     - at most 0.6 pW/rtHz
     - 0.162 pW/rtHz
     - 0.334 pW/rtHz
     - 0.082 pW/rtHz
   * - NEP at 1 kHz
     - reported
     - 0.170 pW/rtHz
     - 0.349 pW/rtHz
     - 0.086 pW/rtHz
   * - Each video output against its settled drop, 100 ns after the enable edge
     - at most 2 %
     - 0.005 %
     - 0.026 %
     - 0.002 %
   * - Supply current, disabled, at 85 C
     - at most 2 uA
     - 0.45 uA
     - 0.10 uA
     - 1.82 uA
   * - Bench iref_det against 50 uA x T / 300.15 K
     - within 1 %
     - 0.001 %
     - -0.000 %
     - 0.060 %
   * - Signal detector current against the bench iref_det (lna_det alone)
     - within 2 %
     - -0.55 %
     - -0.93 %
     - -0.10 %
   * - Macro transducer gain at 140 GHz into the extracted detector
     - reported
     - 12.51 dB
     - 9.08 dB
     - 16.03 dB
   * - Noise bandwidth of that gain, 1 to 300 GHz
     - reported
     - 40.4 GHz
     - 43.5 GHz
     - 37.0 GHz
   * - Pixel power, settled, both references counted
     - reported at tt
     - 3.59 mW
     -
     -
   * - Offset vid_d - vid_s, sigma
     - reported at tt
     - 44.4 mV over the first 20 samples, which understates the spread of larger sample sets
     -
     -

The responsivity is read from the mean collector currents of Q_S and Q_D
over the last 100 cycles of two 1.5 ns records, dark and lit at -45 dBm
available, times the extracted R_L (10.0, 10.9 and 9.1 kohm). The transient
starts from the enabled operating point, and the detector currents drift by
under 1e-5 % over the dark record at every corner. At tt the lit record
raises Q_S's current by 1.515 uA and Q_D's by 0.002 uA. The full video
record of ``make pixel-video`` (doc/records/pixel_video.csv, tt, en rising
with the source on, made on commit 715b40c before the bias was re-centred
and the switch and regulator were drawn, and not run again) settles at
14.93 mV, or 472 kV/W, within 1.5 % of the bench.

The offset is the mismatch of Q_S against Q_D, each a single unit whose
emitter carries no degeneration, through 10 kohm; its nominal value is
-0.04 mV. It is large against the signal, so the readout must take out a
dark frame. The disabled current at fast_hot has 0.18 uA of
margin: the second lna_switch leaks about 0.7 uA of it through iref_det, because
its series device is the macro's 1000 um switch (design notes, section
7.12).

10.3 Noise budget
-----------------

The differential video noise is 77.6, 79.3 and 76.1 nV per root hertz at
1 MHz (tt, slow_cold, fast_hot), and 81.4, 82.9 and 80.3 nV at 1 kHz, from
.noise on vid_d - vid_s in the same run. Worked by hand at tt, the collector
shot noise of the two detectors (2 q I_C R_L^2 each) is 57 nV per root hertz,
about half of the noise power, and the thermal noise of the two R_L about
5 %. The thermal noise of R_T and of the units' base and emitter resistances
makes the rest. The 1 kHz figure lies within 5 % of the 1 MHz one, so the
flicker noise of the units and of the 2 um rppd loads is small there. The table
below gives the detector alone, on its schematic, with its response per watt
delivered to its input (``make det-budget``, doc/det_budget.csv).

.. list-table::
   :header-rows: 1

   * - Condition
     - Detector current
     - Response per watt delivered
     - Detector NEP at 1 MHz
     - Collector below base
   * - tt
     - 49.7 uA
     - 25.1 kV/W
     - 3.08 pW/rtHz
     - 0.067 V
   * - slow_cold
     - 41.8 uA
     - 27.2 kV/W
     - 2.91 pW/rtHz
     - 0.197 V
   * - fast_hot
     - 59.6 uA
     - 22.0 kV/W
     - 3.46 pW/rtHz
     - -0.072 V
   * - slow HBTs, 85 C, 1.08 V
     - 58.8 uA
     - 19.3 kV/W
     - 4.56 pW/rtHz
     - 0.237 V

The pixel's NEP is the detector's own divided by the macro's gain into it,
so the macro's gain sets the pixel's sensitivity more than the detector
does.

10.4 Temperature resolution
---------------------------

The temperature resolution for 3.125 ms of integration is estimated from
the figures of the same run (``make resolution``, doc/resolution.csv). The
macro term is T_sys / sqrt(B_n tau), with T_sys = 290 K (F - 1) + 290 K for
a 290 K scene, F the noise figure of the cascade and B_n the noise bandwidth
of |S21|^2. The detector term is NEP / (k B_n G sqrt(2 tau)), with the
detector's own NEP and G the cascade's power gain into the detector. Two
and three macros in cascade are taken as G^2 and G^3, as if each macro drove
the next as it drives the detector. These are estimates from .noise and the
S-parameters, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Macros in cascade
     - tt
     - slow_cold
     - fast_hot
   * - One
     - 3.67 K
     - 7.04 K
     - 2.03 K
   * - Two
     - 0.32 K
     - 1.19 K
     - 0.16 K
   * - Three
     - 0.16 K
     - 0.24 K
     - 0.15 K

With one macro the detector term dominates (3.67 K at tt against 0.13 K for
the macro). With three, the macro's own noise sets the resolution.

10.5 Layout
-----------

Q_S, Q_RD and Q_D lie in one row with a dummy at each end and the replica
between the detectors, in one orientation. The R_T trio lies under Q_S with
C_BD right under its feet, the C_L pair under C_BD, and the two R_L side by
side between the video lines. The input is a TopMetal2 line at the block's
left edge over the narrowest stack that the rules allow. ``make gds`` prints
9.11 um from the input edge to Q_S's base and 2.43 fF of input wiring
estimated from the drawn shapes; the extraction gives 3.17 fF. The detector
is 3297 um2, passes the kit's DRC with no error and matches its schematic
in LVS.

.. image:: img/lna_det_layout.png

10.6 Crossings
--------------

``make crossings`` also runs the detect bench at the six crossings of
section 7 (doc/crossings.csv, every drawn block extracted), and records its
figures as measured. The table below gives them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Responsivity
     - NEP at 1 MHz
     - NEP at 1 kHz
   * - ss, 1.32 V, -20 C
     - 241 kV/W
     - 0.330 pW/rtHz
     - 0.345 pW/rtHz
   * - ff, 1.08 V, 85 C
     - 920 kV/W
     - 0.083 pW/rtHz
     - 0.087 pW/rtHz
   * - slow HBTs, 1.08 V, 85 C
     - 69 kV/W
     - 1.278 pW/rtHz
     - 1.402 pW/rtHz
   * - slow HBTs, 1.32 V, 85 C
     - 70 kV/W
     - 1.252 pW/rtHz
     - 1.374 pW/rtHz
   * - slow passives, ff, 1.32 V, 85 C
     - 1357 kV/W
     - 0.070 pW/rtHz
     - 0.074 pW/rtHz
   * - fast passives, ss, 1.08 V, -20 C
     - 156 kV/W
     - 0.411 pW/rtHz
     - 0.429 pW/rtHz

With slow HBTs at 85 C both pixel rows are missed and listed in section 11.
The macro's S21 at 140 GHz falls to 5.35 dB there, and the detector, whose collector
already sits 0.24 V below its base at 1.08 V, gives about 20 kV/W per watt
delivered, so a larger R_L cannot make up the macro's gain.

11. Rows not met
================

The rows and rules below are not met. Each stands in signoff/pending with
its best figure and its analysis, and the attempts on the macro's rows are
recorded in doc/attempts/. gain_typ and
s21_band are locked as out of reach, and signoff prints them as unmet and
recorded so. The figures are transistor figures on the extracted core,
switch and feed regulator (and the extracted detector for the pixel's
rows), from the run named in section 5, from ``make mismatch`` and from
``make crossings`` (section 7).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - S21 at 140 GHz, typical (gain_typ)
     - at least 15 dB
     - 12.48 dB at tt
     - Five attempts on the networks, the stages and the drawing (doc/attempts/gain_1.rst to gain_5.rst). The drawn straps and about 4 fF on each base and collector, and four Q = 15 networks, hold it. No realizable feedback element around stages 2 and 3 reaches 15 dB (doc/attempts/gain.rst, section 6).
   * - S21, least from 130 to 150 GHz (s21_band)
     - at least 12 dB
     - 7.10 dB at slow_cold, 10.33 dB at tt
     - The slow_cold band edge holds 13.8 dB of stage gain against 6 to 8 dB of network loss (doc/attempts/gain.rst).
   * - vdd node less the iref pin with mismatch (own rule)
     - at least 0.15 V at mean less three sigma
     - 0.1446 V at slow_cold (200 samples); the nominal row holds at 0.158 V
     - Set by the replica's vbe at -20 C against 1.08 V; five attempts on the switch, the emitter wiring, the reference and R_E (doc/attempts/iref_headroom.rst).
   * - S21, least from 130 to 150 GHz, at the crossings
     - at least 12 dB
     - 3.80 dB with slow HBTs at 85 C and 1.08 V; missed at four of six crossings
     - The stages' own gain, as for s21_band (doc/attempts/gain.rst, section 4).
   * - Pixel responsivity at the crossings (own row)
     - at least 100 kV/W
     - 69 kV/W with slow HBTs at 85 C and 1.08 V; missed at two of six crossings
     - The macro's S21 at 140 GHz falls to 5.35 dB there, and the detector is at its headroom (section 10.6).
   * - Pixel NEP at 1 MHz at the crossings (own row)
     - at most 0.6 pW/rtHz
     - 1.28 pW/rtHz with slow HBTs at 85 C and 1.08 V; missed at two of six crossings
     - As for the responsivity.

The noise figure with slow HBTs at 85 C and 1.08 V, listed before the
regulated collector feed at 10.22 dB, now reads 9.75 dB and is met
(doc/attempts/crossing_noise.rst).

12. Verification
================

CI runs ``make test``: ``make gds`` and ``make model``, then ``signoff run``
on every configuration in signoff/, then ``make resolution`` and the
project's own tests. signoff/lna.toml (kind models) runs every bench, the
feed regulator's loop bench and the model bench at the three corners and a
20-sample mismatch run of the stage currents, on the extracted core, switch
and regulator. signoff/lna_core.toml, lna_switch.toml, lna_feed.toml and
lna_det.toml (kind analog) run DRC, LVS and extraction of each drawn block
and its own bench: the core's power, the switch's leakage and drop, the
regulator's offset and the detector's current. signoff/pixel.toml (kind
models) runs the pixel's benches at the three corners with every drawn
block extracted, and a 20-sample mismatch run of the video offset.

The figures of sections 5 and 10 come from ``signoff run`` on each
configuration in signoff/, in a clean clone of commit b9a4c60 with make gds
and make model built first (``-j 4`` for lna.toml, ``-j 2`` for the
others). signoff/lna_core.toml, lna_switch.toml, lna_feed.toml,
lna_det.toml and pixel.toml ended SIGNOFF PASS. signoff/lna.toml ended
SIGNOFF FAIL: every failed row stood in signoff/pending, but its faults
check failed on feed_miller_missing, whose rebuild the kit's PCell library
refused while switch_width_slip's rebuild loaded it (design notes, section
8.8). The other four faults were caught in that run. With each layout
script in its own temporary folder, ``signoff run signoff/lna.toml --only
faults -j 4`` was started on commit 4c96f22, and its fault copies failed
their rows before it was stopped for time: feed_miller_missing gave a phase
margin of 7.97 degrees at fast_hot, switch_width_slip an iref headroom of
0.1326 V at slow_cold, base_inductor_slip an S11 of -3.94 dB at fast_hot
and stub_length_slip a noise figure of 31.4 dB at slow_cold. The project's
own tests were not part of these runs. Each configuration
plants faults that its checks must catch, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - switch_width_slip
     - series switch 100 um instead of 1000 um, in the schematic and in layout/lna_switch.py alike, redrawn by make -B build/gds/lna_switch.gds
     - iref_headroom at slow_cold (signoff/lna.toml) and switch_drop_cold (signoff/lna_switch.toml)
   * - feed_miller_missing
     - the feed regulator's compensation capacitor left out of the schematic and of layout/lna_feed.py, redrawn by make -B build/gds/lna_feed.gds
     - feed_phase_margin
   * - base_inductor_slip
     - the input network's base inductor 6.56 pH instead of 65.6 pH
     - s11_band
   * - stub_length_slip
     - first interstage stub 7.47 pH instead of 74.7 pH; in a scratch run of the model bench on a patched copy (extracted core) the model's S21 at tt moves from 12.45 dB to -14.61 dB
     - nf_140
   * - model_pole_hertz
     - every section's pole entered in hertz where radians are meant
     - model_s21
   * - rb_head_cut_missing
     - no cut under each R_B head in the layout script
     - lvs
   * - rt_length_slip
     - R_T and its copies drawn 1 um long in layout/lna_det.py, redrawn by make -B build/gds/lna_det.gds; det_s11 reads -4.8 dB at every corner on a patched copy
     - det_s11_band (signoff/pixel.toml)
