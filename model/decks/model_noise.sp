* model_noise : noise of the model at 140 GHz, enabled and disabled

.include header.spice
.include cells.spice
.include root/benches/harness.spice
.include model.spice

.param enable = {vdd}

vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {enable}
xen    en     drive 0     bench_enable

vsrc   src    0     dc 0 ac 1
rsrc   src    rfin  50    noisy=0
rdet   rfout  0     100   noisy=0
cdet   rfout  0     10f

nlna   rfin   rfout vdd   0     iref  en    lna_fitted

.control
pre_osdi lna.osdi
noise v(rfout) vsrc lin 1 140e9 140e9
.include root/benches/measure/nf.spice
let onoise_on_nv = 1e9*onoise_spectrum
print onoise_on_nv

alterparam enable = 0
reset
noise v(rfout) vsrc lin 1 140e9 140e9
let onoise_off_nv = 1e9*onoise_spectrum
print onoise_off_nv
.endc

.end
