* ==============================================================================
* harness.spice : supply grid, reference mirror and enable driver
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply grid
* ------------------------------------------------------------------------------
.subckt bench_grid vsup vdd
rgrid  vsup   ngrid  1
lgrid  ngrid  vdd    200p
.ends bench_grid

* ------------------------------------------------------------------------------
* PTAT reference mirror
* ------------------------------------------------------------------------------
* The master branch runs on its own supply, so only the mirror output is
* counted in the macro's supply current.  That supply copies the macro's vdd
* node, because a few millivolts of grid drop between the two sources move a
* mirror in moderate inversion by several percent.  The output is the given
* current at 27 C, PTAT: 0.7 mA for the macro's iref, 50 uA for the pixel's
* iref_det.
* The master's drain is held at the pin voltage and its current is returned
* to the gate, a diode connection in current, so both devices see the same
* drain voltage.  A plain diode-connected master sat at its gate voltage and
* left the output 7 % low at slow_cold.  With the macro disabled the pin rises
* to vdd, so the hold stops smoothly 0.1 V under the supply and the master
* keeps conducting.  The reference cannot pull the gate below vss, and a
* clamp keeps the gate under the supply: without it the operating point at
* fast_hot settled with the gate at 16 V, held there by its own tunnelling
* current.
* The master carries four times the output current, so its gm recharges the
* shared gate quickly when the output enters saturation at the enable edge and
* its channel charge kicks the gate.
.subckt bench_iref iref vdd vss current=0.7m
emaster  nsup    vss   vdd    vss   1
bptat    ngate   vss   i = {4*current}*(temper+273.15)/300.15*(1 - exp(-max(v(ngate), 0)/0.05))
bclamp   ngate   nsup  i = 1m*exp(min((v(ngate) - v(nsup))/0.025, 40))
fmaster  vss     ngate vsense 1
xmaster  ndrain  ngate nsup   nsup  sg13_lv_pmos  w=6400u l=1u  ng=640
+        as=1088p ad=1088p ps=7808u pd=7808u
vsense   ndrain  nhold 0
bhold    nhold   vss   v = v(nsup) - 0.1 - 0.01*ln(1 + exp((v(nsup) - 0.1 - v(iref))/0.01))
xout     nout    ngate vdd    vdd   sg13_lv_pmos  w=1600u l=1u  ng=160
+        as=272p  ad=272p  ps=1952u pd=1952u
vmeter   nout    iref  0
.ends bench_iref

* ------------------------------------------------------------------------------
* Enable driver
* ------------------------------------------------------------------------------
* A kit buffer on its own logic supply, so its current is not the macro's.
.subckt bench_enable en drive vss
vlogic   nlogic  vss   {vdd}
xbuf     en      drive nlogic vss  sg13g2_buf_1
.ends bench_enable
