* switch_drop : drop from iref to vb, enabled

.include ../cells/lna_switch.spice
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
* Load on vb
* ------------------------------------------------------------------------------
* The core's replica copied from cells/lna_core.spice, so vb and the
* switch's source sit where they do in the macro.  The stage bases, which
* draw about 1 % of iref there, are left out, because the switch carries the
* whole reference either way.
xqr    vb     br    er    0     npn13G2  Nx=1
xrbr   vb     br    0     rppd  w=0.5u  l=9.35u  b=0
xrer   er     0     0     rsil  w=2u    l=0.5u   b=0

xdut   en     iref  vb    vdd   0     lna_switch

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Enabled from the start, so the operating point already sets the pin and
* vb.  The window opens at 100 ns, forty times the 2.5 ns in which iref
* charges C_B in the macro, and the mean over the first nanosecond agrees
* with it to five digits at slow_cold.
.save v(iref) v(vb) i(v.xiref.vmeter) v(ispec)

.control
tran 0.1n 200n
let drop = 1e3*(v(iref) - v(vb))
meas tran drop_mv avg drop from=100n to=200n
meas tran vb_v avg v(vb) from=100n to=200n
let reference = 1e6*i(v.xiref.vmeter)
meas tran iref_ua avg reference from=100n to=200n
meas tran iref_spec_ua avg v(ispec) from=100n to=200n
.endc

.end
