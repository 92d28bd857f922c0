* kick : impulse response at each stage base, both ports terminated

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
* Terminations
* ------------------------------------------------------------------------------
rsrc   rfin   0     50
rdet   rfout  0     100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* A 3 ps current pulse into each base excites every mode that a loop through
* that base can hold.  The 4 ns run resolves modes above about 1 GHz, and
* slower ones show in wake.  The pulses are staggered, so each base starts
* its own response.
ikick1 0      xdut.xbody.b1  pulse(0 200u 100p 1p 1p 1p 10n)
ikick2 0      xdut.xbody.b2  pulse(0 200u 110p 1p 1p 1p 10n)
ikick3 0      xdut.xbody.b3  pulse(0 200u 120p 1p 1p 1p 10n)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* Trapezoidal integration, because Gear damps a ringing mode numerically.
.options method=trap
.save v(xdut.xbody.b1) v(xdut.xbody.b2) v(xdut.xbody.b3) v(rfout)

.control
tran 0.2p 4n 0 0.2p

let rest1 = v(xdut.xbody.b1)[0]
let rest2 = v(xdut.xbody.b2)[0]
let rest3 = v(xdut.xbody.b3)[0]
let swing = abs(v(xdut.xbody.b1) - rest1) + abs(v(xdut.xbody.b2) - rest2) + abs(v(xdut.xbody.b3) - rest3) + abs(v(rfout))
.include measure/decay.spice
.endc

.end
