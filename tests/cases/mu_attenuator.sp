* mu_attenuator : matched 6 dB pi attenuator, mu = 10^(6/10)

vport1 p1 0  dc 0 ac 1 portnum 1 z0 50
vport2 p2 0  dc 0 ac 0 portnum 2 z0 50
rshunt1 p1 0  150.48
rseries p1 p2 37.352
rshunt2 p2 0  150.48

.control
ANALYSIS
.include MEASURE_DIR/mu.spice
meas sp mu_min min mu from=1e9 to=5e9
.endc
.end
