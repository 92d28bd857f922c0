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
* R_T terminates the macro's output in about 100 ohm; its copies give the dark
* detector and the replica the same base drop.
xrt   in     vbd    vss  rsil  w=1u    l=13u   b=0
xrtd  bd     vbd    vss  rsil  w=1u    l=13u   b=0
xqrd  vbd    brd    vss  vss  npn13G2  Nx=1
xrtr  brd    vbd    vss  rsil  w=1u    l=13u   b=0
xcbd  vss    vbd    cap_cmim  w=26u   l=26u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrls  vdd    vid_s  vss  rppd  w=0.5u  l=15u   b=0
xrld  vdd    vid_d  vss  rppd  w=0.5u  l=15u   b=0
xcls  vss    vid_s  cap_cmim  w=18u   l=18u
xcld  vss    vid_d  cap_cmim  w=18u   l=18u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
xqx1  vss    vss    vss  vss  npn13G2  Nx=1
xqx2  vss    vss    vss  vss  npn13G2  Nx=1

.ends lna_det
