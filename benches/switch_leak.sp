* switch_leak : supply current of the disabled switch

.include ../cells/lna_switch.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     0
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Load on vb
* ------------------------------------------------------------------------------
* The core's replica copied from cells/lna_core.spice: one npn13G2 unit,
* diode-connected through its R_B copy (rppd, 5 kohm), with its R_E copy.
* The stage bases and C_B are left out, because vb sits at the pull-down
* and only the replica can draw current there.
xqr    vb     br    er    0     npn13G2  Nx=1
xrbr   vb     br    0     rppd  w=0.5u  l=9.35u  b=0
xrer   er     0     0     rsil  w=2u    l=0.5u   b=0

xdut   en     iref  vb    vdd   0     lna_switch

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Disabled from the start, so the operating point already holds the pin
* near vdd and vb at the pull-down.  The window opens at 100 ns, thirty times
* the 3 ns in which the pull-down empties C_B in the macro, and the mean
* from 50 ns to 100 ns agrees with it to five digits at fast_hot.
.save i(vsup) i(v.xiref.vmeter) v(iref) v(vb)

.control
tran 0.1n 200n
let idd = -1e6*i(vsup)
meas tran idd_off_ua avg idd from=100n to=200n
let series = 1e6*i(v.xiref.vmeter)
meas tran iref_leak_ua avg series from=100n to=200n
meas tran vb_off_v avg v(vb) from=100n to=200n
.endc

.end
