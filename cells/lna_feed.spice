* ==============================================================================
* lna_feed.spice : collector feed regulator, vcc held at vb
* ==============================================================================

.subckt lna_feed en vb vs vcc vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb   en    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmni  enb   en    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xrb   vdd   nrb   vss   rhigh  w=0.5u  l=20u  b=0                 $ about 11 uA at tt, for the tail's slew
xmbs  nrb   en    nbias vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmb   nbias nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1     $ long, so the sinks copy it
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmbd  nbias enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
* Both inputs sit one Vgs below vb, low enough for the pair to pull o1 down
* to the pass device's gate drive at slow_cold.  With en low the vs follower's
* drain is opened and its output pulled down, because vcc then stands at vdd
* and would drive current backwards through the pair into the o1 pull-down.
xmfr  vdd   vb    nsr   vss  sg13_lv_nmos  w=10u  l=1u  ng=2    $ matches xmff, no load on vb
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmsr  nsr   nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmfe  nfd   enb   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmff  nfd   vs    nsf   vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmfd  nsf   enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xmsf  nsf   nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
xm1   n1    nsf   ntail vss  sg13_lv_nmos  w=10u  l=1u  ng=2    $ matched to xm2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm2   o1    nsr   ntail vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm3   n1    n1    vdd   vdd  sg13_lv_pmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm4   o1    n1    vdd   vdd  sg13_lv_pmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmt   ntail nbias vss   vss  sg13_lv_nmos  w=8u  l=2u  ng=4     $ four times the bias, slews o1 in wake
+     as=2.72p  ad=2.72p  ps=12.72u  pd=12.72u

* ------------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------------
* With en low o1 is pulled to vss, so vcc stands at vdd and the pass device
* starts fully on at the enable edge; parked off, it let the stages empty
* vcc before the loop could catch it.
xmp   vcc   o1    vdd   vdd  sg13_lv_pmos  w=300u  l=0.13u  ng=30   $ 1.75 mA across 0.15 V at slow_cold
+     as=57p    ad=54p    ps=324u    pd=306u
xcm   o1    vcc   cap_cmim  w=20u  l=20u                       $ 58 degrees at fast_hot on the macro's load, drawn
xmpd  o1    enb   vss   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

.ends lna_feed
