* feed_alone : regulated vcc against vb, feed regulator alone under the stages' load

.include ../cells/lna_feed.spice
.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
ven    drive  0     {vdd}
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Replica voltage
* ------------------------------------------------------------------------------
* vb_replica is the corner's replica base voltage, read as v(xdut.xbody.vb)
* from the bias bench on the whole macro with the extracted core.
vrep   vb     0     {vb_replica}

* ------------------------------------------------------------------------------
* Stages' load
* ------------------------------------------------------------------------------
* Three stages at 0.7 mA x T / 300.15 K each, and their three C_C of 1.5 pF
* as bench capacitors.  The sink fades out below 50 mV so that it cannot pull
* vcc under ground before the loop has started.
vmeter vcc    nload 0
bload  nload  0     i = 2.1m*(temper + 273.15)/300.15*(1 - exp(-max(v(nload), 0)/0.05))
cload  vcc    0     4.5p

* The sense input is tied to vcc here, at the load, as lna_top ties it at
* the core's vcc port.
xdut   en     vb    vcc   vcc   vdd   0     lna_feed

* The load current as specified, in mA
bspec  ispec  0     v = 2.1*(temper + 273.15)/300.15

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The window opens at 100 ns.  The loop's unity gain lies at 27 to 54 MHz
* over the corners (feed_loop), so that is at least 17 closed-loop time
* constants after the supply and enable have settled.
.save v(vcc) v(vb) i(vmeter) v(ispec)

.control
tran 0.1n 200n

* Regulated offset
meas tran vcc_v avg v(vcc) from=100n to=200n
meas tran vb_v avg v(vb) from=100n to=200n
let vcc_offset_mv = 1000*(vcc_v - vb_v)
print vcc_offset_mv

* Drift over the two halves of the window
meas tran vcc_early avg v(vcc) from=100n to=150n
meas tran vcc_late avg v(vcc) from=150n to=200n
let vcc_drift_mv = 1000*(vcc_late - vcc_early)
print vcc_drift_mv

* Bench load
let load = 1e3*i(vmeter)
meas tran iload_ma avg load from=100n to=200n
meas tran iload_spec_ma avg v(ispec) from=100n to=200n
.endc

.end
