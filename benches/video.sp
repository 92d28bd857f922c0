* video : video outputs settling after enable

.include ../cells/lna_top.spice
.include ../cells/pixel_top.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, references and enable
* ------------------------------------------------------------------------------
vsup   sup       0      {vdd}
xgrid  sup       vdd    bench_grid
xiref  iref      vdd    0      bench_iref
xirefd iref_det  vdd    0      bench_iref  current=50u
ven    drive     0      pulse(0 {vdd} 100n 50p 50p 2u 4u)
xen    en        drive  0      bench_enable

* ------------------------------------------------------------------------------
* Source and readout
* ------------------------------------------------------------------------------
rsrc   rfin      0      50
csmps  vid_s     0      0.2p
csmpd  vid_d     0      0.2p

xdut   rfin      vdd    0      iref   iref_det  en  vid_s  vid_d  pixel_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The edge is at 100 ns and the settled window runs from 500 to 600 ns.  An
* output that meets 2 % at 200 ns has a video time constant under 26 ns, so
* the window opens more than 13 of them after vbd settles (vbd_settle_ns,
* under 60 ns at every corner).
.save i(vsup) v(sup) v(vdd) v(vid_s) v(vid_d) v(xdut.vbd) i(v.xiref.vmeter) i(v.xirefd.vmeter)

.control
tran 0.1n 600n

* Settled drops and bias
let drop_s = v(vdd) - v(vid_s)
let drop_d = v(vdd) - v(vid_d)
meas tran drop_s_v avg drop_s from=500n to=600n
meas tran drop_d_v avg drop_d from=500n to=600n
meas tran vbd_v    avg v(xdut.vbd) from=500n to=600n
let vbd_near = 0.99*vbd_v
meas tran vbd_in   when v(xdut.vbd)=$&vbd_near cross=1
let vbd_settle_ns = 1e9*(vbd_in - 100n)
print vbd_settle_ns

* Drops 100 ns after the edge
meas tran drop_s_100n find drop_s at=200n
meas tran drop_d_100n find drop_d at=200n
let vid_s_error_pct = 100*abs(drop_s_100n - drop_s_v)/drop_s_v
let vid_d_error_pct = 100*abs(drop_d_100n - drop_d_v)/drop_d_v
print vid_s_error_pct vid_d_error_pct

* Settled power, both references counted
let idd = -1e3*i(vsup)
meas tran idd_ma avg idd from=500n to=600n
let pdc_mw = v(sup)[0]*idd_ma
print pdc_mw

* Bench references, settled
let iref_ma    = 1e3*i(v.xiref.vmeter)
let iref_det_a = 1e6*i(v.xirefd.vmeter)
meas tran iref_ma     avg iref_ma    from=500n to=600n
meas tran iref_det_ua avg iref_det_a from=500n to=600n
.endc

.end
