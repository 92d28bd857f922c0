* core_power : DC power of the drawn core alone, enabled

.include harness.spice

.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* The bench reference feeds vb straight, with no power-down switch.
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  vb     vdd   0     bench_iref

* ------------------------------------------------------------------------------
* Collector feeds and emitter returns
* ------------------------------------------------------------------------------
* Each collector is fed from its vc port through the DC resistance of its
* match cell's feed rsil (18.5 ohm) and stub (R for a Q of 15 at 140 GHz,
* about 4 ohm), and of the drawn collector strap (2.6 ohm).  Stage 1 returns
* through the drawn emitter path and L_E (about 10 pH in all), stages 2 and 3
* through their drawn emitter paths.  A refit of the networks moves these by
* well under an ohm.
rfeed1 vc1    c1    25
rfeed2 vc2    c2    25
rfeed3 vc3    c3    25
rret1  e1     0     0.6
rret2  e2     0     0.35
rret3  e3     0     0.35

* The feed regulator is not part of the core, so the R_C tops (vcc) are tied
* to vdd.  The collector currents are set by vb, and the pass device draws
* them from vdd in the macro, so the power stands.
xdut   b1 b2 b3 c1 c2 c3 e1 e2 e3 vc1 vc2 vc3 vb vdd vdd 0 lna_core

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The supply starts at once, so the settled window of the shared measurement
* (from 1 us) is far past every start-up transient.
.save i(vsup) v(sup)

.control
tran 0.1n 1.1u
.include measure/settle.spice
.endc

.end
