* off : supply current, disabled

.include ../cells/lna_top.spice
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
* Terminations
* ------------------------------------------------------------------------------
rsrc   rfin   0     50
rdet   rfout  0     100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save i(vsup)

.control
tran 0.1n 200n
let idd = -1e6*i(vsup)
meas tran idd_off_ua avg idd from=100n to=200n
.endc

.end
