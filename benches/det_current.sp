* det_current : detector currents against the bench iref_det

.include ../cells/lna_det.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  vbd    vdd   0     bench_iref  current=50u

* The pin specification, 50 uA x T / 300.15 K, as a voltage in uA
bspec  ispec  0     v = 50*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Readout
* ------------------------------------------------------------------------------
* in is left to R_T alone, as behind the macro's DC block in the pixel.
csmps  vid_s  0     0.2p
csmpd  vid_d  0     0.2p

xdut   in     vbd   vid_s vid_d vdd   0     lna_det

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The window opens at 100 ns, about fourteen video time constants
* (R_L times C_L and the readout's 0.2 pF, near 7 ns) into the run.
.save v(vdd) v(vbd) i(v.xiref.vmeter) v(ispec)
.save @q.xdut.xqs.qnpn13g2[ic]
.save @q.xdut.xqd.qnpn13g2[ic]
.save @q.xdut.xqrd.qnpn13g2[ic]

.control
tran 0.1n 200n

* Collector currents
let ics = 1e6*@q.xdut.xqs.qnpn13g2[ic]
let icd = 1e6*@q.xdut.xqd.qnpn13g2[ic]
let icr = 1e6*@q.xdut.xqrd.qnpn13g2[ic]
meas tran ids_ua avg ics from=100n to=200n
meas tran idd_ua avg icd from=100n to=200n
meas tran idr_ua avg icr from=100n to=200n

* Bench reference
let reference = 1e6*i(v.xiref.vmeter)
meas tran iref_det_ua avg reference from=100n to=200n
meas tran iref_det_spec_ua avg v(ispec) from=100n to=200n
meas tran vbd_v avg v(vbd) from=100n to=200n

let ids_error_pct = 100*(ids_ua/iref_det_ua - 1)
print ids_error_pct
.endc

.end
