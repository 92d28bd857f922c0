* bias : stage operating points, enabled

.include ../cells/lna_top.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

* The pin specification, 0.7 mA x T / 300.15 K, as a voltage in uA
bspec  ispec  0     v = 700*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Terminations
* ------------------------------------------------------------------------------
rsrc   rfin   0     50
rdet   rfout  0     100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) v(iref) i(v.xiref.vmeter) v(ispec)
.save v(xdut.xbody.b1) v(xdut.xbody.c1) v(xdut.xbody.xcore.ei1)
.save v(xdut.xbody.b2) v(xdut.xbody.c2) v(xdut.xbody.xcore.ei2)
.save v(xdut.xbody.b3) v(xdut.xbody.c3) v(xdut.xbody.xcore.ei3)
.save @q.xdut.xbody.xcore.xq1.qnpn13g2[ic]
.save @q.xdut.xbody.xcore.xq2.qnpn13g2[ic]
.save @q.xdut.xbody.xcore.xq3.qnpn13g2[ic]

.control
tran 0.1n 200n

* Collector currents
let ic1 = 1e6*@q.xdut.xbody.xcore.xq1.qnpn13g2[ic]
let ic2 = 1e6*@q.xdut.xbody.xcore.xq2.qnpn13g2[ic]
let ic3 = 1e6*@q.xdut.xbody.xcore.xq3.qnpn13g2[ic]
meas tran ic1_ua avg ic1 from=100n to=200n
meas tran ic2_ua avg ic2 from=100n to=200n
meas tran ic3_ua avg ic3 from=100n to=200n

* Collector-emitter voltages
let vce1 = v(xdut.xbody.c1) - v(xdut.xbody.xcore.ei1)
let vce2 = v(xdut.xbody.c2) - v(xdut.xbody.xcore.ei2)
let vce3 = v(xdut.xbody.c3) - v(xdut.xbody.xcore.ei3)
meas tran vce1_v avg vce1 from=100n to=200n
meas tran vce2_v avg vce2 from=100n to=200n
meas tran vce3_v avg vce3 from=100n to=200n

* Base-collector voltages
let vbc1 = v(xdut.xbody.b1) - v(xdut.xbody.c1)
let vbc2 = v(xdut.xbody.b2) - v(xdut.xbody.c2)
let vbc3 = v(xdut.xbody.b3) - v(xdut.xbody.c3)
meas tran vbc1_v avg vbc1 from=100n to=200n
meas tran vbc2_v avg vbc2 from=100n to=200n
meas tran vbc3_v avg vbc3 from=100n to=200n

* Reference headroom and current
let headroom = v(vdd) - v(iref)
meas tran iref_headroom_v avg headroom from=100n to=200n
let reference = 1e6*i(v.xiref.vmeter)
meas tran iref_ua avg reference from=100n to=200n
meas tran iref_spec_ua avg v(ispec) from=100n to=200n
let iref_error_pct = 100*(iref_ua/iref_spec_ua - 1)
print iref_error_pct
.endc

.end
