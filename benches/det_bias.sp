* det_bias : detector operating point and video offset, enabled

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
ven    drive     0      {vdd}
xen    en        drive  0      bench_enable

* The pin specification, 50 uA x T / 300.15 K, as a voltage in uA
bspec  ispec     0      v = 50*(temper + 273.15)/300.15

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
* The run starts from the enabled operating point, and its window opens at
* 100 ns, over ten video time constants R_L (C_L + 0.2 pF) of about 7 ns in.
.save v(vdd) v(iref_det) v(vid_s) v(vid_d) v(xdut.vbd) i(v.xirefd.vmeter) v(ispec)
.save @q.xdut.xdet.xqs.qnpn13g2[ic]
.save @q.xdut.xdet.xqd.qnpn13g2[ic]
.save @q.xdut.xdet.xqrd.qnpn13g2[ic]

* The run starts from the enabled operating point, and the window opens
* after 100 ns, 14 video time constants (7 ns) and over twice vbd's
* settling time after an enable edge.
.control
tran 0.1n 200n

* Video levels and offset
meas tran vid_s_v avg v(vid_s) from=100n to=200n
meas tran vid_d_v avg v(vid_d) from=100n to=200n
let offset = 1e3*(v(vid_d) - v(vid_s))
meas tran offset_mv avg offset from=100n to=200n
meas tran vbd_v avg v(xdut.vbd) from=100n to=200n

* Collector currents
let ics = 1e6*@q.xdut.xdet.xqs.qnpn13g2[ic]
let icd = 1e6*@q.xdut.xdet.xqd.qnpn13g2[ic]
let icr = 1e6*@q.xdut.xdet.xqrd.qnpn13g2[ic]
meas tran ids_ua avg ics from=100n to=200n
meas tran idd_ua avg icd from=100n to=200n
meas tran idr_ua avg icr from=100n to=200n

* Reference headroom and current
let headroom = v(vdd) - v(iref_det)
meas tran iref_det_headroom_v avg headroom from=100n to=200n
let reference = 1e6*i(v.xirefd.vmeter)
meas tran iref_det_ua avg reference from=100n to=200n
meas tran iref_det_spec_ua avg v(ispec) from=100n to=200n
let iref_det_error_pct = 100*(iref_det_ua/iref_det_spec_ua - 1)
print iref_det_error_pct
.endc

.end
