* det_s11 : detector input reflection against its design load

.include ../cells/lna_det.spice
.include harness.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  vbd    vdd   0     bench_iref  current=50u

* ------------------------------------------------------------------------------
* Port
* ------------------------------------------------------------------------------
vport1 p1     0     dc 0 ac 1 portnum 1 z0 100
cblk   p1     in    1

* The .sp analysis needs two ports, so the second one sees a lone matched load.
vport2 p2     0     dc 0 ac 0 portnum 2 z0 100
rdummy p2     0     100

xdut   in     vbd   vid_s vid_d vdd   0     lna_det

.control
sp lin 201 100e9 200e9
.include measure/pwave.spice
.endc

.end
