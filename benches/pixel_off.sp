* pixel_off : pixel supply current, disabled

.include ../cells/lna_top.spice
.include ../cells/pixel_top.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, references and enable
* ------------------------------------------------------------------------------
vsup   sup       0      {vdd}
xgrid  sup       vdd    bench_grid
xiref  iref      vdd    0      bench_iref
xirefd iref_det  vdd    0      bench_iref  current=50u
ven    drive     0      0
xen    en        drive  0      bench_enable

* ------------------------------------------------------------------------------
* Source and readout
* ------------------------------------------------------------------------------
rsrc   rfin      0      50
csmps  vid_s     0      0.2p
csmpd  vid_d     0      0.2p

xdut   rfin      vdd    0      iref   iref_det  en  vid_s  vid_d  pixel_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save i(vsup)

* Disabled from the start; the window opens after 100 ns, when the
* switches' leakage alone is left.
.control
tran 0.1n 200n
let idd = -1e6*i(vsup)
meas tran idd_off_ua avg idd from=100n to=200n
.endc

.end
