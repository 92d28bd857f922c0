* mu_negative : series resistor into a negative shunt resistance

vport1 p1 0  dc 0 ac 1 portnum 1 z0 50
vport2 p2 0  dc 0 ac 0 portnum 2 z0 50
rseries p1 p2 10
rneg    p2 0  -200

.control
sp lin 5 1e9 5e9
.include MEASURE_DIR/mu.spice
meas sp mu_min min mu from=1e9 to=5e9
.endc
.end
