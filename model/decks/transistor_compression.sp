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

* Source amplitudes, and a record of 60 cycles sampled 64 times a cycle.
* The fit reads the last 10 cycles, by which the networks have settled.
.control
set levels = ( 1m 30m 60m 100m )
let period = 1/140e9
let step   = period/64
let stop   = 60*period
let index  = 0
foreach level $levels
  alterparam level = $level
  reset
  tran $&step $&stop 0 $&step
  linearize
  wrdata transistor_compression_{$&index}.txt v(src) v(rfout)
  let index = index + 1
end
.endc

.end
