* model_wake : supply current of the model after enable

.include header.spice
.include cells.spice
.include root/benches/harness.spice
.include model.spice

.options method=gear reltol=1e-4

vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     pulse(0 {vdd} 100n 50p 50p 2u 4u)
xen    en     drive 0     bench_enable

rsrc   rfin   0     50
rdet   rfout  0     100
cdet   rfout  0     10f

nlna   rfin   rfout vdd   0     iref  en    lna_fitted

.save i(vsup) v(sup)

.control
pre_osdi lna.osdi
tran 0.1n 1.1u
.include root/benches/measure/settle.spice
.endc

.end
