* wake : supply current settling after enable

.include ../cells/lna_top.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     pulse(0 {vdd} 100n 50p 50p 2u 4u)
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
.save i(vsup) v(sup)

.control
tran 0.1n 1.1u

.include measure/settle.spice
.endc

.end
