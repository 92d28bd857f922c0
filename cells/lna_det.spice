* ==============================================================================
* lna_det.spice : square-law detector pair with replica bias
* ==============================================================================

.subckt lna_det in vbd vid_s vid_d vdd vss

* ------------------------------------------------------------------------------
* Detectors
* ------------------------------------------------------------------------------
* One unit each at the replica current.  The emitters go straight to vss,
* because degeneration at video frequencies divides the rectified current.
xqs   vid_s  in     vss  vss  npn13G2  Nx=1
xqd   vid_d  bd     vss  vss  npn13G2  Nx=1

* ------------------------------------------------------------------------------
* Termination and bias
* ------------------------------------------------------------------------------
* R_T is 112 ohm at DC, so that with the base beside it the input reads
* 99 ohm at 140 GHz (92 to 107 ohm over the corners).  Its copies give the
* dark detector and the replica the same base drop.
xrt   in     vbd    vss  rsil  w=1u    l=15u   b=0     $ R_T, 112 ohm
xrtd  bd     vbd    vss  rsil  w=1u    l=15u   b=0     $ R_T copy
xqrd  vbd    brd    vss  vss  npn13G2  Nx=1
xrtr  brd    vbd    vss  rsil  w=1u    l=15u   b=0     $ R_T copy
xcbd  vss    vbd    cap_cmim  w=18u   l=18u            $ 2.3 ohm at 140 GHz

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* R_L of 10 kohm leaves each collector 0.2 V below the base at slow_cold.
* Responsivity scales with R_L while the detector's own NEP does not, so a
* larger load buys only responsivity and costs that headroom.  The 2 um width
* keeps the flicker noise of rppd under the 1 kHz shot and thermal floor.
xrls  vdd    vid_s  vss  rppd  w=2u    l=77u   b=0     $ R_L, 10 kohm
xrld  vdd    vid_d  vss  rppd  w=2u    l=77u   b=0     $ R_L, 10 kohm
xcls  vss    vid_s  cap_cmim  w=18u   l=18u            $ carrier short, 0.49 pF
xcld  vss    vid_d  cap_cmim  w=18u   l=18u            $ carrier short, 0.49 pF

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
xqx1  vss    vss    vss  vss  npn13G2  Nx=1
xqx2  vss    vss    vss  vss  npn13G2  Nx=1

.ends lna_det
