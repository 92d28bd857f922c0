* pwave_load : one-port load on a 100 ohm port

vport1 p1 0  dc 0 ac 1 portnum 1 z0 100
LOAD
vport2 p2 0  dc 0 ac 0 portnum 2 z0 100
rdummy p2 0  100

.control
ANALYSIS
.include MEASURE_DIR/pwave.spice
.endc
.end
