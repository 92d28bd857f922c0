* record_duty_cycle : model supply current and output power, en high 10 %

.include header.spice
.include root/benches/harness.spice
.include model.spice
.include record.spice

* record.spice sets reference_r, level (source amplitude) and periods.
.options interp

vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid

* A resistor and a driven edge in place of the bench's mirror and buffer,
* whose kit transistors would take seven times the CPU time of the model
* over 14 million carrier cycles. reference_r gives the mirror's current of
* the transistor run at this corner into the enabled model's iref pin.
riref  vdd    iref  {reference_r}
ven    drive  0     pulse(0 {vdd} 100n 50p 50p 100n 1u)
ren    drive  en    100

vsrc   src    0     dc 0 sin(0 {level} 140e9)
rsrc   src    rfin  50
rdet   rfout  0     100
cdet   rfout  0     10f

nlna   rfin   rfout vdd   0     iref  en    lna_fitted

* Energy into the detector, as a charge on 1 F
bmeter 0      energy i = v(rfout)*v(rfout)/100
cmeter energy 0     1
rmeter energy 0     1e18

.save i(vsup) v(energy) v(en)

* Output every 1 ns, with at least 32 steps a carrier cycle underneath.
* Trapezoidal steps read the enabled output about 0.1 dB low at 32 steps a
* cycle and 0.7 dB low at 16, against the model's own AC gain.
.csparam stop = {periods*1u + 100n}

.control
pre_osdi lna.osdi
let most = 1/140e9/32
tran 1n $&stop 0 $&most
wrdata record_duty_cycle.txt i(vsup) v(energy) v(en)
.endc

.end
