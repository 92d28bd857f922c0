* record_compression : model output at 140 GHz against the source level

.include header.spice
.include cells.spice
.include root/benches/harness.spice
.include model.spice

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

nlna   rfin   rfout vdd   0     iref  en    lna_fitted

.save v(src) v(rfout)

* Source amplitudes from -56 dBm to -6 dBm available, in 2 dB steps, each
* run for 60 cycles and read over the last 10. The model has no bias network,
* and the carrier barely excites its slowest section (below 1 GHz): at
* slow_cold its gain at -20 dBm moves by 0.001 dB from 60 to 6000 cycles.
.control
pre_osdi lna.osdi
let period = 1/140e9
let step   = period/64
let stop   = 60*period
let index  = 0
let dbm    = -56
while dbm < -5
  let volts = 2*sqrt(2*50*1e-3*10^(dbm/10))
  alterparam level = $&volts
  reset
  tran $&step $&stop 0 $&step
  linearize
  wrdata record_compression_{$&index}.txt v(src) v(rfout)
  let index = index + 1
  let dbm = dbm + 2
end
.endc

.end
