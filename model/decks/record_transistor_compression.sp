* record_transistor_compression : transistor output at 140 GHz against the source level

.include header.spice
.include cells.spice
.include root/benches/harness.spice
.include root/cells/lna_top.spice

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

* Source amplitudes from -36 dBm to -12 dBm available, in 2 dB steps. Every
* level settles for 1540 cycles and records 20 more, as in
* transistor_compression.sp, whose notes give the reasons.
.options klu

.control
let period = 1/140e9
let step   = period/64
let start  = 1540*period
let stop   = 1560*period
let index  = 0
let dbm    = -36
while dbm < -11
  let volts = 2*sqrt(2*50*1e-3*10^(dbm/10))
  alterparam level = $&volts
  reset
  tran $&step $&stop $&start $&step
  linearize
  wrdata record_transistor_compression_{$&index}.txt v(src) v(rfout)
  let index = index + 1
  let dbm = dbm + 2
end
.endc

.end
