* mu_band : DC block, 6 dB pi attenuator and a shunt capacitor

vport1 PORT_A 0  dc 0 ac 1 portnum 1 z0 50
vport2 PORT_B 0  dc 0 ac 0 portnum 2 z0 50
cblock p1 a    CBLOCK
rshunt1 a 0    150.48
rseries a p2   37.352
rshunt2 p2 0   150.48
cload  p2 0    CLOAD

.control
ANALYSIS
.include MEASURE_DIR/mu.spice
meas sp mu_min min mu
.include MEASURE_DIR/mu_band.spice
.endc
.end
