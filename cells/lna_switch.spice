* ==============================================================================
* lna_switch.spice : power-down switches for the bias
* ==============================================================================

.subckt lna_switch en iref vb vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb  en   vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=1    $ opens xmps
+     as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xmni  enb  en   vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ closes xmps
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* ------------------------------------------------------------------------------
* Series switch
* ------------------------------------------------------------------------------
* Drawn at 0.2 um rather than minimum length to avoid drain-induced leakage.
* At 0.13 um a 500 um switch leaks 1.3 uA at fast_hot and 85 C.  1000 um
* wide, it drops about 3 mV at slow_cold, which the iref headroom needs.
xmps  vb   enb  iref vdd  sg13_lv_pmos  w=1000u l=0.2u   ng=100  $ 3 mV at slow_cold
+     as=196p   ad=190p   ps=1079u   pd=1038u

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
xmnp  vb   enb  vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=1    $ vb below 10 mV in 9 ns
+     as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

.ends lna_switch
