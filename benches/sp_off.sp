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

.include measure/mu.spice

meas sp mu_min_q140 min  mu     from=1e9   to=300e9
meas sp mu_130_150_min min  mu     from=130e9 to=150e9
.include measure/mu_band.spice
.endc

.include mu_segments.spice

.end
