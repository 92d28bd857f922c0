* ==============================================================================
* lna_core.spice : three-stage npn13G2 core with replica bias
* ==============================================================================

.subckt lna_core b1 b2 b3 c1 c2 c3 e1 e2 e3 vc1 vc2 vc3 vb vdd vss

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
* R_E of 20 ohm degenerates each stage and the replica alike at DC, which
* cuts the current mismatch by about a fifth.  C_E of 1.5 pF shorts it at RF
* (0.8 ohm at 140 GHz), so the emitters see only L_E or the ground strap.
* A smaller C_E lifts the stage gain by regeneration, but leaves stages 2
* and 3 with K below 1 across the band at fast_hot, so it is not used.
xre1  ei1  e1   vss  rsil      w=2u   l=4.5u  b=0
xce1  ei1  e1   cap_cmim  w=32u  l=32u
xre2  ei2  e2   vss  rsil      w=2u   l=4.5u  b=0
xce2  ei2  e2   cap_cmim  w=32u  l=32u
xre3  ei3  e3   vss  rsil      w=2u   l=4.5u  b=0
xce3  ei3  e3   cap_cmim  w=32u  l=32u

* ------------------------------------------------------------------------------
* Replica
* ------------------------------------------------------------------------------
* Diode-connected through a copy of R_B, so its base drop equals each stage's.
* Its emitter resistor copies R_E.
xqr   vb   br   er   vss  npn13G2  Nx=1
xrbr  vb   br   vss  rppd  w=0.5u  l=9.35u  b=0     $ R_B copy, 5 kohm
xrer  er   vss  vss  rsil  w=2u    l=4.5u   b=0     $ R_E copy, 20 ohm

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
* 0.7 mA through R_C drops 0.34 V, so vbc is about +0.02 V at 1.2 V and 27 C.
* A PTAT reference makes this drop track the fall of vbe with temperature.
xrc1  vdd  vc1  vss  rppd  w=1u    l=1.70u  b=0
xrc2  vdd  vc2  vss  rppd  w=1u    l=1.70u  b=0
xrc3  vdd  vc3  vss  rppd  w=1u    l=1.70u  b=0

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------
* C_C of 1.8 pF is the stub's RF ground, 0.6 ohm at 140 GHz, and settles
* with R_C in about 1 ns.  C_B holds vb and charges from iref in 2.5 ns.
xcc1  vc1  vss  cap_cmim  w=34u  l=34u
xcc2  vc2  vss  cap_cmim  w=34u  l=34u
xcc3  vc3  vss  cap_cmim  w=34u  l=34u
xcb   vb   vss  cap_cmim  w=36u  l=36u
xcd   vdd  vss  cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* 5 fF on RF nodes and 2 fF elsewhere, until the drawn core replaces them.
xw1   b1   vss  cparasitic  c=5f
xw2   b2   vss  cparasitic  c=5f
xw3   b3   vss  cparasitic  c=5f
xw4   c1   vss  cparasitic  c=5f
xw5   c2   vss  cparasitic  c=5f
xw6   c3   vss  cparasitic  c=5f
xw7   ei1  vss  cparasitic  c=5f
xw8   ei2  vss  cparasitic  c=5f
xw9   ei3  vss  cparasitic  c=5f
xw10  e1   vss  cparasitic  c=5f
xw11  e2   vss  cparasitic  c=5f
xw12  e3   vss  cparasitic  c=5f
xw13  vc1  vss  cparasitic  c=2f
xw14  vc2  vss  cparasitic  c=2f
xw15  vc3  vss  cparasitic  c=2f
xw16  vb   vss  cparasitic  c=2f
xw17  br   vss  cparasitic  c=2f

.ends lna_core
