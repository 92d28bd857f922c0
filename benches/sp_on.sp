* sp_on : S-parameters and stability, enabled

.include ../cells/lna_top.spice
.include harness.spice

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Port 2 is the detector, 100 ohm with 10 fF across it.
vport1 rfin   0     dc 0 ac 1 portnum 1 z0 50
vport2 rfout  0     dc 0 ac 0 portnum 2 z0 100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

.control
sp lin 300 1e9 300e9

let s21db = db(s_2_1)
let s11db = db(s_1_1)
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))

meas sp s21_min_db  min  s21db  from=130e9 to=150e9
meas sp s11_max_db  max  s11db  from=130e9 to=150e9
meas sp s21_140_db  find s21db  at=140e9
meas sp mu_min      min  mu     from=1e9   to=300e9
.endc

.end
