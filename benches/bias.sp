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
.save v(vdd) v(iref) i(v.xiref.vmeter)
.save v(xdut.b1) v(xdut.c1) v(xdut.xcore.ei1)
.save v(xdut.b2) v(xdut.c2) v(xdut.xcore.ei2)
.save v(xdut.b3) v(xdut.c3) v(xdut.xcore.ei3)
.save @q.xdut.xcore.xq1.qnpn13g2[ic]
.save @q.xdut.xcore.xq2.qnpn13g2[ic]
.save @q.xdut.xcore.xq3.qnpn13g2[ic]

.control
tran 0.1n 200n

* Collector currents
let ic1 = 1e6*@q.xdut.xcore.xq1.qnpn13g2[ic]
let ic2 = 1e6*@q.xdut.xcore.xq2.qnpn13g2[ic]
let ic3 = 1e6*@q.xdut.xcore.xq3.qnpn13g2[ic]
meas tran ic1_ua avg ic1 from=100n to=200n
meas tran ic2_ua avg ic2 from=100n to=200n
meas tran ic3_ua avg ic3 from=100n to=200n

* Collector-emitter voltages
let vce1 = v(xdut.c1) - v(xdut.xcore.ei1)
let vce2 = v(xdut.c2) - v(xdut.xcore.ei2)
let vce3 = v(xdut.c3) - v(xdut.xcore.ei3)
meas tran vce1_v avg vce1 from=100n to=200n
meas tran vce2_v avg vce2 from=100n to=200n
meas tran vce3_v avg vce3 from=100n to=200n

* Base-collector voltages
let vbc1 = v(xdut.b1) - v(xdut.c1)
let vbc2 = v(xdut.b2) - v(xdut.c2)
let vbc3 = v(xdut.b3) - v(xdut.c3)
meas tran vbc1_v avg vbc1 from=100n to=200n
meas tran vbc2_v avg vbc2 from=100n to=200n
meas tran vbc3_v avg vbc3 from=100n to=200n

* Reference headroom and current
let headroom = v(vdd) - v(iref)
meas tran iref_headroom_v avg headroom from=100n to=200n
let reference = 1e6*i(v.xiref.vmeter)
meas tran iref_ua avg reference from=100n to=200n
.endc

.end
