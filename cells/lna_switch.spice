* ==============================================================================
* lna_switch.spice : power-down switches for the bias
* ==============================================================================

.subckt lna_switch en iref vb vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb  en   vdd  vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=1
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni  enb  en   vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Series switch
* ------------------------------------------------------------------------------
* Wide, so that it drops under 10 mV at 0.59 mA with 0.9 V of gate drive at
* slow_cold and the iref headroom stays above 0.15 V.
xmps  vb   enb  iref vdd  sg13_lv_pmos  w=400u l=0.13u  ng=40
+     as=68p   ad=68p   ps=488u  pd=488u

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
xmnp  vb   enb  vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=1
+     as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends lna_switch
