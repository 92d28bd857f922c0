* pixel_video : video record from the enable edge, 140 GHz on

.include ../cells/lna_top.spice
.include ../cells/pixel_top.spice
.include ../benches/harness.spice

* Trapezoidal integration at 64 steps a cycle.  Gear at 16 steps a cycle
* damped the carrier in the match networks and halved the rectified current,
* and 128 steps move the detector current by under 1 %.
.options reltol=1e-4

* 140 GHz at -45 dBm available from 50 ohm
.param frf    = 140e9
.param pav    = {1e-3*10**(-45/10)}
.param vpeak  = {sqrt(8*50*pav)}
.param tedge  = 10n

* ------------------------------------------------------------------------------
* Supply, references and enable
* ------------------------------------------------------------------------------
vsup   sup       0      {vdd}
xgrid  sup       vdd    bench_grid
xiref  iref      vdd    0      bench_iref
xirefd iref_det  vdd    0      bench_iref  current=50u
ven    drive     0      pulse(0 {vdd} {tedge} 50p 50p 1u 2u)
xen    en        drive  0      bench_enable

* ------------------------------------------------------------------------------
* Source and readout
* ------------------------------------------------------------------------------
vsrc   src       0      sin(0 {vpeak} {frf})
rsrc   src       rfin   50
csmps  vid_s     0      0.2p
csmpd  vid_d     0      0.2p

xdut   rfin      vdd    0      iref   iref_det  en  vid_s  vid_d  pixel_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The settled window is the last 10 ns, 1400 cycles.  It opens 80 ns after
* the edge, about 50 ns after vbd settles (about 30 ns at tt), which is seven
* video time constants R_L (C_L + 0.2 pF) of about 7 ns.  The window before
* it gives the drift that shows the record has settled.
.save v(vid_s) v(vid_d) v(xdut.vbd)

.control
let tmax = 1/(64*140e9)
tran $&tmax 100n 0 $&tmax

let pav_w   = 1e-3*10^(-4.5)
let video   = 1e3*(v(vid_d) - v(vid_s))
meas tran video_mv   avg video from=90n to=100n
meas tran earlier_mv avg video from=80n to=90n
let drift_mv = video_mv - earlier_mv
let resp_kv_w = 1e-6*video_mv/pav_w
print pav_w drift_mv resp_kv_w

linearize v(vid_s) v(vid_d) v(xdut.vbd)
let video = 1e3*(v(vid_d) - v(vid_s))
wrdata pixel_video.txt video v(xdut.vbd)
.endc

.end
