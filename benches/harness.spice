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
* mirror in moderate inversion by several percent.  The PTAT current is 0.7 mA
* at 27 C.  Long and wide, so the output stays saturated with 0.1 V across it.
.subckt bench_iref iref vdd vss
emaster  nsup    vss   vdd   vss   1
bptat    ngate   vss   i = 0.7m*(temper+273.15)/300.15
xmaster  ngate   ngate nsup  nsup  sg13_lv_pmos  w=1600u l=1u     ng=160
+        as=272p ad=272p ps=1952u pd=1952u
xout     iref    ngate vdd   vdd   sg13_lv_pmos  w=1600u l=1u     ng=160
+        as=272p ad=272p ps=1952u pd=1952u
cgate    ngate   vss   1p
.ends bench_iref

* ------------------------------------------------------------------------------
* Enable driver
* ------------------------------------------------------------------------------
* A kit buffer on its own logic supply, so its current is not the macro's.
.subckt bench_enable en drive vss
vlogic   nlogic  vss   {vdd}
xbuf     en      drive nlogic vss  sg13g2_buf_1
.ends bench_enable
