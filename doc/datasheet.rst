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
its base resistor, and each collector resistor R_C sets its stage's
base-collector voltage. An sg13_lv switch network opens the reference path
and pulls the bases low when en is low, and the macro wakes within 50 ns.

The core (four HBTs, their bias resistors and every capacitor) is drawn by
layout/lna_core.py and extracted. The matching networks lie outside the
drawn core and are modelled as lumped lines and inductors with a Q of 15.
A Verilog-A model (model/lna.va) is fitted to the transistors at each corner.

2. Block diagram
================

The signal path runs left to right, and the bias path below it.

::

            vdd --+------------ R_C x3 -- vc1..vc3 (C_C to vss) -- feed -- stub ends (RF short)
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
series switch, 0.89 V at tt and 0.93 V at slow_cold (wake transient of
the model bench in the run named in section 5, extracted core). With mismatch it can stand
0.142 V below the vdd node at slow_cold (section 7), so the reference source
must deliver its current with 0.14 V of headroom at 1.08 V. The source must
be powered from the macro's vdd and must never drive the pin above it. When
the macro is disabled the pin rises to vdd, and the source must then stop
without harm.

The core's ports lie on its top edge as TopMetal2 pads, 2 um wide with 2 um
between them, in the order below from left to right. The gaps are those that
``make gds`` prints from the drawn layout. The core is 96 um by 206 um
(19800 um2, ``signoff run signoff/lna_core.toml`` in the run named in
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
     - 550 uA (-20 C)
     - 688 uA (27 C)
     - 844 uA (85 C)
   * - Source impedance at rfin
     -
     - 50 ohm
     -
   * - Load at rfout
     -
     - 100 ohm with 10 fF
     -

The reference currents are those that the benches' PTAT mirror delivers in
the bias bench of the run named in section 5.

5. Electrical characteristics
=============================

The table below gives the figures of one run of ``make test`` on the sources
of commit bf22ba1 (``signoff run signoff/lna.toml``, verdict SIGNOFF OPEN,
and ``signoff run signoff/lna_core.toml``, verdict SIGNOFF PASS). Every
transistor figure comes from the drawn and extracted core, with the switch,
the match networks and the bench circuits as schematics, because they are
never drawn. signoff labels such runs "schematic" as soon as one block is.
Figures marked "model" come from the Verilog-A model of the same run.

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
     - 11.10 dB
     - 7.18 dB
     - 15.12 dB
     - extracted
   * - S21, least from 130 to 150 GHz
     - at least 12 dB
     - 8.96 dB
     - 5.28 dB
     - 12.74 dB
     - extracted
   * - S11, greatest from 130 to 150 GHz
     - at most -7 dB
     - -12.80 dB
     - -13.48 dB
     - -10.84 dB
     - extracted
   * - Noise figure at 140 GHz
     - at most 10 dB
     - 7.02 dB
     - 7.57 dB
     - 6.65 dB
     - extracted
   * - mu, least from 1 to 300 GHz, enabled
     - above 1
     - 1.000016
     - 1.000016
     - 1.000015
     - extracted
   * - mu, least from 1 to 300 GHz, disabled
     - above 1
     - 1.000015
     - 1.000015
     - 1.000015
     - extracted
   * - DC power, settled
     - at most 4 mW at tt
     - 3.26 mW
     - 2.34 mW
     - 4.44 mW
     - extracted
   * - Supply current error 50 ns after enable
     - at most 2 %
     - 0.018 %
     - 0.034 %
     - 0.001 %
     - extracted
   * - Supply current, disabled, at 85 C
     - at most 2 uA
     - 0.089 uA
     - 0.020 uA
     - 0.377 uA
     - extracted
   * - Stage currents
     -
     - 677 to 678 uA
     - 538 to 539 uA
     - 838 to 840 uA
     - extracted
   * - vdd node less the iref pin (own row)
     - at least 0.15 V
     - 0.304 V
     - 0.152 V
     - 0.467 V
     - extracted
   * - Base-collector voltage, stages 1, 2, 3 (own rows)
     - -0.15 V to 0.3 V
     - +0.077, +0.099, +0.078 V
     - +0.175, +0.195, +0.176 V
     - -0.033, -0.008, -0.032 V
     - extracted
   * - Kick response, late over early peak (own row)
     - at most 0.25
     - 0.014
     - 0.016
     - 0.010
     - extracted
   * - Model S21 at 140 GHz against the transistors
     - within 0.5 dB
     - 0.001 dB
     - 0.002 dB
     - 0.010 dB
     - model
   * - Model S21 at 140 GHz, en low
     -
     - -197 dB
     - -180 dB
     - -214 dB
     - model

The specification bounds the DC power at tt only. At fast_hot the supply is
10 % higher and the PTAT reference 23 % higher than at tt, so the power is
4.44 mW. The core
alone, fed as in the macro, draws 3.27 mW at tt on its own power bench
(signoff/lna_core.toml). The stage currents run 1 % to 2 % below the
reference current, partly because the replica's vss return is drawn but not
extracted (design notes, section 5.1).

6. Curves
=========

The pictures are regenerated by ``make plots``, from sp_on, noise and wake
on the extracted core, from the model bench, from the compression records,
and from the built GDS.

.. image:: img/sparameters.png

.. image:: img/noise.png

The supply current after the enable edge settles within 2 % by about 25 ns
at every corner (wake transient of the model bench in the run named in
section 5, extracted core).

.. image:: img/wake.png

In the run named in section 5 the model follows the extracted core's S21
within 0.015 dB from 130 to 150 GHz, and the picture shows the same from
100 to 200 GHz.

.. image:: img/model_s21.png

.. image:: img/compression.png

The drawn core is placed as one row: dummy, replica, Q1, Q2, Q3, dummy, with
C_E, C_C, C_B and the vdd bypass as strips behind it.

.. image:: img/lna_core_layout.png

7. Mismatch and crossings
=========================

The mismatch run (``make mismatch``, 20 fixed-seed samples, extracted core,
doc/mismatch.csv) gives the spread below. Bias currents are untrimmed. The
stage currents' sigma over mean at tt is 9.9 %, 12.3 % and 11.2 % in the
same run of ``make test``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Mean
     - Sigma
     - Least
     - Greatest
   * - S21 at 140 GHz
     - tt
     - 10.94 dB
     - 0.37 dB
     - 10.05 dB
     - 11.62 dB
   * - Noise figure at 140 GHz
     - tt
     - 7.11 dB
     - 0.26 dB
     - 6.62 dB
     - 7.65 dB
   * - DC power
     - tt
     - 3.29 mW
     - 0.22 mW
     - 2.85 mW
     - 3.74 mW
   * - vdd node less the iref pin
     - slow_cold
     - 0.151 V
     - 0.005 V
     - 0.142 V
     - 0.159 V
   * - Base-collector voltage, all stages
     - slow_cold
     - +0.189 V (stage 1)
     - 0.040 to 0.048 V
     - +0.088 V
     - +0.291 V
   * - Base-collector voltage, all stages
     - fast_hot
     - -0.016 V (stage 1)
     - 0.049 to 0.059 V
     - -0.140 V
     - +0.107 V

The crossings run (``make crossings``, extracted core, doc/crossings.csv)
runs every bench at the six crossings below. The S21 band row misses 12 dB
at five of them, as it does at slow_cold and tt, and the noise figure
exceeds 10 dB with slow HBTs at 85 C and 1.08 V. Both are listed in
section 10. Every other bounded figure (S11, mu, wake, disabled current,
iref headroom, base-collector window, kick) holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Kit corners
     - vdd, temperature
     - S21 at 140 GHz
     - S21, 130 to 150 GHz
     - Noise figure
     - DC power
   * - slow_cold_high
     - ss, all wcs
     - 1.32 V, -20 C
     - 8.17 dB
     - 6.24 dB
     - 7.43 dB
     - 3.06 mW
   * - fast_hot_low
     - ff, all bcs
     - 1.08 V, 85 C
     - 13.76 dB
     - 11.41 dB
     - 6.76 dB
     - 3.46 mW
   * - hbt_wcs_hot_low
     - tt, HBT wcs
     - 1.08 V, 85 C
     - 2.87 dB
     - 1.35 dB
     - 10.22 dB
     - 3.38 mW
   * - hbt_wcs_hot_high
     - tt, HBT wcs
     - 1.32 V, 85 C
     - 4.71 dB
     - 3.16 dB
     - 9.82 dB
     - 4.34 mW
   * - passives_slow
     - ff, passives wcs, HBT bcs
     - 1.32 V, 85 C
     - 14.69 dB
     - 12.15 dB
     - 6.53 dB
     - 4.41 mW
   * - passives_fast
     - ss, passives bcs, HBT wcs
     - 1.08 V, -20 C
     - 7.21 dB
     - 5.55 dB
     - 7.77 dB
     - 2.35 mW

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
* v_sat from a transient of the transistors at 140 GHz at four source
  levels, each read over its last 10 cycles once the collector feeds have
  settled (section 9.1),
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
     - 0.015 dB
     - 0.09 degrees
     - 0.18
     - 0.13
   * - slow_cold
     - 0.009 dB
     - 0.07 degrees
     - 0.14
     - 0.10
   * - fast_hot
     - 0.012 dB
     - 0.07 degrees
     - 0.24
     - 0.17

The input and output impedances are three- and four-element fits, so S11
and S22 follow the transistors less closely than S21, which absorbs their
error in its sections. The table below gives the fitted values at tt. v_sat
comes from the model bench run of ``make compression`` on commit 478c5b7
(section 9.1), and the other values from an earlier run of the same job.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
   * - r_in, l_in, c_in
     - 44.1 ohm, 51.6 pH, 20.2 fF
   * - r_out, l_out, c_out, c_blk
     - 197 ohm, 71.7 pH, 9.5 fF, 22.7 fF
   * - Sections in the band (f_k, q_k)
     - 126.8 GHz 5.3, 143.4 GHz 2.8, 176.3 GHz 2.7, 204.3 GHz 2.3
   * - sv_in
     - 7.3e-19 V^2/Hz
   * - v_sat
     - 0.26 V
   * - idd_on, idd_off
     - 2.03 mA, 2.9 nA
   * - tau_bias
     - 9.2 ns
   * - r_iref
     - 1.30 kohm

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
transistors give S11 of -4.5 dB, S22 of -9.6 dB and S21 of -30.9 dB at
140 GHz at tt (a scratch run of the model bench's S-parameter deck with en
low, extracted core). Its supply
current rises and falls with one lag (9.2 ns at tt, 12.4 ns at slow_cold),
slower than the transistors' (design notes 6.4). In the same run its settled
power matches the transistors' to 0.001 mW, and its supply current is 0.35 %
from its final value 50 ns after the edge at tt and 1.49 % at slow_cold.

9. Records from the model
=========================

9.1 Compression
---------------

``make compression`` (model/records.py) fits the model at each corner with
the model bench and sweeps the available source power at 140 GHz from
-56 dBm to -6 dBm in 2 dB steps (doc/records/compression.csv and
compression_levels.csv). A transistor sweep from -36 dBm to -12 dBm on the
extracted core runs beside it at tt.

Under drive the collector feeds take up the rectified collector current
through R_C, which settles with C_C and the stub's RF short in about 2.2 ns
at tt. There stage 3's collector falls by 0.16 V at the fit's top level, and
the gain keeps falling for several nanoseconds. Every transistor level, in
the sweep and in the model bench's fit, therefore runs 1540 cycles (11 ns,
five of those time constants) at 64 steps a cycle and then records 20 more,
of which the last 10 are read. The model has no bias network, so each model
level runs 60 cycles and is read over the last 10.

The table below gives the records of ``make compression`` on commit 478c5b7.
The model rows come from the model fitted at each corner to transistor runs
on the extracted core, and the transistor row from the extracted core
itself.

.. list-table::
   :header-rows: 1

   * - Corner
     - Source
     - Small-signal gain
     - Input 1 dB point
     - Output 1 dB point
   * - tt
     - model
     - 11.15 dB
     - -22.8 dBm
     - -12.6 dBm
   * - tt
     - transistors
     - 11.12 dB
     - -21.7 dBm
     - -11.6 dBm
   * - slow_cold
     - model
     - 7.47 dB
     - -20.5 dBm
     - -14.1 dBm
   * - fast_hot
     - model
     - 15.05 dB
     - -25.7 dBm
     - -11.7 dBm

The model's one tanh limiter does not follow the settled compression over
the fit's levels. At tt it compresses 0.12 dB more than the transistors at
-26.5 dBm, 0.28 dB more at -20.4 dBm and 0.17 dB less at -16.0 dBm, so its
input 1 dB point lies 1.1 dB under the transistors'. With the 60-cycle decks
of commit 35a8cc1 (scratch runs on the extracted core), the input 1 dB point
at tt was -21.2 dBm for the transistors and -21.3 dBm for the model. The
compression picture in section 6 still shows the earlier records, because
``make plots`` has not been run since.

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

10. Rows not met
================

The rows and rules below are not met. Each stands in signoff/pending with
its best figure, and its analysis and attempts are recorded. The figures
are transistor figures on the extracted core, from the run named in
section 5, from ``make mismatch`` and from ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - S21 at 140 GHz, typical (gain_typ)
     - at least 15 dB
     - 11.10 dB at tt
     - Four attempts on the networks and the stages (doc/attempts/gain.rst). The drawn straps, cuts and node capacitance cost 2.6 dB against the schematic's 13.73 dB, and four Q = 15 networks cost 6 to 8 dB.
   * - S21, least from 130 to 150 GHz (s21_band)
     - at least 12 dB
     - 5.28 dB at slow_cold, 8.96 dB at tt
     - The slow_cold band edge holds 13.8 dB of stage gain against 6 to 8 dB of network loss (doc/attempts/gain.rst).
   * - vdd node less the iref pin with mismatch (own rule)
     - at least 0.15 V
     - 0.142 V at slow_cold
     - Set by the replica's vbe at -20 C against 1.08 V; three attempts on the series switch (doc/attempts/iref_headroom.rst).
   * - S21, least from 130 to 150 GHz, at the crossings
     - at least 12 dB
     - 1.35 dB with slow HBTs at 85 C and 1.08 V; missed at five of six crossings
     - The stages' own gain, as for s21_band (doc/attempts/gain.rst, section 4).
   * - Noise figure with slow HBTs at 85 C and 1.08 V (crossing)
     - at most 10 dB
     - 10.22 dB
     - Held by the stages' own gain there; three attempts on the input network (doc/attempts/crossing_noise.rst).

11. Verification
================

CI runs ``make test``: ``make gds`` and ``make model``, then ``signoff run``
on signoff/lna.toml (kind models, every bench and the model bench at the
three corners, a 20-sample mismatch run of the stage currents) and on
signoff/lna_core.toml (kind analog: DRC, LVS, extraction and the core's power
bench), then the project's own tests. Each configuration plants faults that
its checks must catch, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - switch_width_slip
     - series switch 50 um instead of 500 um
     - iref_headroom at slow_cold
   * - stub_length_slip
     - first interstage stub 6.74 pH instead of 67.4 pH; in a scratch run of the model bench on a patched copy (extracted core) the model's S21 at tt moves from 11.10 dB to -16.32 dB
     - nf_140
   * - model_pole_hertz
     - every section's pole entered in hertz where radians are meant
     - model_s21
   * - rb_head_cut_missing
     - no cut under each R_B head in the layout script
     - lvs
