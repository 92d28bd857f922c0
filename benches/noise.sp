* noise : noise figure at 140 GHz

.include ../cells/lna_top.spice
.include harness.spice

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Source and detector
* ------------------------------------------------------------------------------
* Both terminations are noiseless, so the output noise is the macro's alone
* and the figure is referred to 4kTR of 50 ohm at 290 K at every corner.
vsrc   src    0     dc 0 ac 1
rsrc   src    rfin  50    noisy=0
rdet   rfout  0     100   noisy=0
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

.control
noise v(rfout) vsrc lin 1 140e9 140e9
.include measure/nf.spice
.endc

.end
