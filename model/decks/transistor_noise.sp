* transistor_noise : noise figure of the transistor macro at 140 GHz

.include header.spice
.include cells.spice
.include root/cells/lna_top.spice
.include root/benches/harness.spice

vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

vsrc   src    0     dc 0 ac 1
rsrc   src    rfin  50    noisy=0
rdet   rfout  0     100   noisy=0
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

.control
noise v(rfout) vsrc lin 1 140e9 140e9
.include root/benches/measure/nf.spice
.endc

.end
