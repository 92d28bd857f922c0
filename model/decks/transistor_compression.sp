* transistor_compression : output at 140 GHz against the source level

.include header.spice
.include cells.spice
.include root/cells/lna_top.spice
.include root/benches/harness.spice

.param level = 1m

vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

vsrc   src    0     dc 0 sin(0 {level} 140e9)
rsrc   src    rfin  50
rdet   rfout  0     100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top

.save v(src) v(rfout)

* The small-signal level runs 60 cycles, because it moves no bias.  The
* level near the 1 dB point runs 1560 cycles at 64 steps a cycle, and only
* the last 20 are written, of which the fit reads the last 10.  Under drive
* the stages rectify, the supply current rises by 9 to 18 %, and the feed
* regulator takes up the extra collector current with its loop.  In
* 3600-cycle scratch records at 60 mV and 100 mV the output settled with a
* time constant near 2.5 ns at tt and 3 ns at slow_cold, and after 1540
* cycles (11.0 ns) it lay within 0.006 dB of its final level at both corners.
* Read after 60 cycles it was up to 0.2 dB low.
* ngspice keeps one largest step through a transient, and its own step control
* over the settling part left stage 3's collector 3 mV to 19 mV off its
* settled level, so every cycle takes 64 steps.
* The 1 dB point lies at 36 mV to 60 mV of source amplitude at the three
* corners, so one level of 45 mV, compressed by 0.5 to 1.5 dB, fits the
* limiter where the records read it.  A one-parameter tanh fitted over
* deeper levels placed the model's 1 dB point 1.1 dB low at tt; fitted here
* it lies 0.1 dB low.
* KLU reads the same gain as the default solver to 1e-5 dB here, in about two
* thirds of the time.
.options klu

.control
let period = 1/140e9
let step   = period/64

* Small-signal reference
alterparam level = 1m
reset
let start = 50*period
let stop  = 60*period
tran $&step $&stop $&start $&step
linearize
wrdata transistor_compression_0.txt v(src) v(rfout)

* Near the 1 dB point, settled
alterparam level = 45m
reset
let start = 1540*period
let stop  = 1560*period
tran $&step $&stop $&start $&step
linearize
wrdata transistor_compression_1.txt v(src) v(rfout)
.endc

.end
