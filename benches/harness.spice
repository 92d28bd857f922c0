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
* mirror in moderate inversion by several percent.  The output is 0.7 mA PTAT
* (at 27 C).
* The master carries four times the output current, so its gm recharges the
* shared gate quickly when the output enters saturation at the enable edge and
* its channel charge kicks the gate.  A 1:1 mirror of 4800 um by 3 um took
* 18 ns to recover and failed the wake row.
* With only 0.16 V across it at slow_cold, the output delivers about 6 % less
* than PTAT there.
.subckt bench_iref iref vdd vss
emaster  nsup    vss   vdd    vss   1
bptat    ngate   vss   i = 4*0.7m*(temper+273.15)/300.15
xmaster  ngate   ngate nsup   nsup  sg13_lv_pmos  w=6400u l=1u  ng=640
+        as=1088p ad=1088p ps=7808u pd=7808u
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
