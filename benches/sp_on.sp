* sp_on : S-parameters and stability, enabled

.include ../cells/lna_top.spice
.include harness.spice
.include sp_fixture.spice

ven    drive  0     {vdd}

.control
* ------------------------------------------------------------------------------
* Gain and match, Q of 15 at 140 GHz
* ------------------------------------------------------------------------------
sp lin 300 1e9 300e9

let s21db = db(s_2_1)
let s11db = db(s_1_1)
.include measure/mu.spice

meas sp s21_min_db  min  s21db  from=130e9 to=150e9
meas sp s11_max_db  max  s11db  from=130e9 to=150e9
meas sp s21_140_db  find s21db  at=140e9
meas sp mu_min_q140 min  mu     from=1e9   to=300e9
meas sp mu_130_150_min min  mu     from=130e9 to=150e9
.include measure/mu_band.spice
.endc

.include mu_segments.spice

.end
