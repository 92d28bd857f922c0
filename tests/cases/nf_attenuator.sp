* nf_attenuator : matched 3 dB pi attenuator at a given temperature

.temp TEMPERATURE
vsrc   src  0    dc 0 ac 1
rsrc   src  in   50 noisy=0
rshunt1 in  0    292.40
rseries in  out  17.615
rshunt2 out 0    292.40
rdet   out  0    50 noisy=0

.control
noise v(out) vsrc lin 1 140e9 140e9
.include MEASURE_DIR/nf.spice
.endc
.end
