* model_sp : S-parameters of the model, enabled and disabled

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

vport1 rfin   0     dc 0 ac 1 portnum 1 z0 50
vport2 rfout  0     dc 0 ac 0 portnum 2 z0 100
cdet   rfout  0     10f

nlna   rfin   rfout vdd   0     iref  en    lna_fitted

.control
pre_osdi lna.osdi
sp lin 300 1e9 300e9
wrdata model_sp.txt s_1_1 s_2_1 s_2_2

alterparam enable = 0
reset
sp lin 300 1e9 300e9
wrdata model_sp_off.txt s_1_1 s_2_1 s_2_2
.endc

.end
