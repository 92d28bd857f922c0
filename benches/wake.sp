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

* Uniform grid
* The windows below are index ranges, so they need an even time step.
linearize
let step   = time[1] - time[0]
let last   = length(time) - 1
let first  = floor(150n/step + 0.5)
let tail   = floor(1u/step + 0.5)

* Settled mean and worst deviation
let idd      = -i(vsup)
let mean_idd = mean(idd[tail,last])
let high     = vecmax(idd[first,last]) - mean_idd
let low      = mean_idd - vecmin(idd[first,last])

let settle_error_pct = 100*max(high, low)/mean_idd
let pdc_mw           = 1e3*v(sup)[last]*mean_idd
print settle_error_pct pdc_mw
.endc

.end
