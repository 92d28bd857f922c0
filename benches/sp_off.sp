* sp_off : stability, disabled

.include ../cells/lna_top.spice
.include harness.spice
.include sp_fixture.spice

ven    drive  0     0

.control
* ------------------------------------------------------------------------------
* Q of 15 at 140 GHz
* ------------------------------------------------------------------------------
sp lin 300 1e9 300e9

let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))

meas sp mu_min_q140 min  mu     from=1e9   to=300e9
.endc

.include mu_segments.spice


.end
