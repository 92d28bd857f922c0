* ==============================================================================
* lna_core.spice : three-stage npn13G2 core with replica bias
* ==============================================================================

.subckt lna_core b1 b2 b3 c1 c2 c3 e1 e2 e3 vc1 vc2 vc3 vb vcc vdd vss

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------
* One unit each at 0.7 mA, a third of the peak-fT density.  Two units at half
* the density give less gain, because rb Cbc per area is fixed while fT rises
* with density.
xq1   c1   b1   ei1  vss  npn13G2  Nx=1
xq2   c2   b2   ei2  vss  npn13G2  Nx=1
xq3   c3   b3   ei3  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Emitter networks
* ------------------------------------------------------------------------------
* R_E of 6 ohm degenerates each stage and the replica alike at DC.  At 20 ohm
* it cut the current mismatch by a fifth, but its drop in the replica left the
* iref pin too high for the reference's headroom at slow_cold, so it was cut
* to the rsil's least length, mostly its contacts.  C_E of 1.5 pF shorts it at
* RF (0.8 ohm at 140 GHz), so the emitters see only L_E or the ground strap.
* A smaller C_E lifts the stage gain by regeneration, but leaves stages 2
* and 3 with K below 1 across the band at fast_hot, so it is not used.
* C_E is a strip behind its HBT, 11.2 um by 89 um, with its bottom plate on
* the emitter and its top plate on the e port.
xre1  ei1  e1   vss  rsil      w=2u   l=0.5u  b=0
xce1  e1   ei1  cap_cmim  w=11.2u  l=89u
xre2  ei2  e2   vss  rsil      w=2u   l=0.5u  b=0
xce2  e2   ei2  cap_cmim  w=11.2u  l=89u
xre3  ei3  e3   vss  rsil      w=2u   l=0.5u  b=0
xce3  e3   ei3  cap_cmim  w=11.2u  l=89u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* Diode-connected through a copy of R_B, so its base drop equals each stage's.
* Its emitter resistor copies R_E.
xqr   vb   br   er   vss  npn13G2  Nx=1
xrbr  vb   br   vss  rppd  w=0.5u  l=9.35u  b=0     $ R_B copy, 5 kohm
xrer  er   vss  vss  rsil  w=2u    l=0.5u   b=0     $ R_E copy, 6 ohm

* ------------------------------------------------------------------------------
* Base feeds
* ------------------------------------------------------------------------------
* 5 kohm keeps 4kT/R_B well below the source noise and drops about 5 mV.
xrb1  vb   b1   vss  rppd  w=0.5u  l=9.35u  b=0
xrb2  vb   b2   vss  rppd  w=0.5u  l=9.35u  b=0
xrb3  vb   b3   vss  rppd  w=0.5u  l=9.35u  b=0

* ------------------------------------------------------------------------------
* Collector feeds
* ------------------------------------------------------------------------------
* The R_C tops share vcc, which lna_feed holds at vb, so vbc is the drop of
* the stage current across R_C and the match cell's 18 ohm feed resistor,
* about +0.07 V at tt, and no longer follows the supply.  57 ohm (rsil) keeps
* every vbc within +0.04 V to +0.11 V over 200 mismatch samples at
* slow_cold and fast_hot, and all three are equal.  2 um wide, so each head
* has six contacts for the 1.11 mA of a stage at fast_hot and three sigma.
xrc1  vcc  vc1  vss  rsil  w=2u    l=15.15u b=0
xrc2  vcc  vc2  vss  rsil  w=2u    l=15.15u b=0
xrc3  vcc  vc3  vss  rsil  w=2u    l=15.15u b=0

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* Every bypass is a strip of the C_E size with its top plate on vss, under the
* core's ground plane.  C_C (1.5 pF) is the stub's RF ground, 0.8 ohm at
* 140 GHz, and settles with R_C in under 1 ns.  C_B holds vb and charges from
* iref in 2 ns.  Four strips bypass vdd.
xcc1  vss  vc1  cap_cmim  w=11.2u  l=89u
xcc2  vss  vc2  cap_cmim  w=11.2u  l=89u
xcc3  vss  vc3  cap_cmim  w=11.2u  l=89u
xcb   vss  vb   cap_cmim  w=11.2u  l=89u
xcd1  vss  vdd  cap_cmim  w=11.2u  l=89u
xcd2  vss  vdd  cap_cmim  w=11.2u  l=89u
xcd3  vss  vdd  cap_cmim  w=11.2u  l=89u
xcd4  vss  vdd  cap_cmim  w=11.2u  l=89u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* One at each end of the row, so every stage and the replica see the same
* neighbours.
xqd1  vss  vss  vss  vss  npn13G2  Nx=1
xqd2  vss  vss  vss  vss  npn13G2  Nx=1

.ends lna_core
