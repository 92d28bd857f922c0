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
xrb   vdd   nrb   vss   rhigh  w=0.5u  l=20u  b=0
xmbs  nrb   en    nbias vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmb   nbias nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmbd  nbias enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
xmfr  vdd   vb    nsr   vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmsr  nsr   nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xmfe  nfd   enb   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xmff  nfd   vs    nsf   vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmfd  nsf   enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
+     as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xmsf  nsf   nbias vss   vss  sg13_lv_nmos  w=2u  l=2u  ng=1
+     as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
xm1   n1    nsf   ntail vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm2   o1    nsr   ntail vss  sg13_lv_nmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm3   n1    n1    vdd   vdd  sg13_lv_pmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xm4   o1    n1    vdd   vdd  sg13_lv_pmos  w=10u  l=1u  ng=2
+     as=1.7p   ad=1.7p   ps=11.4u   pd=11.4u
xmt   ntail nbias vss   vss  sg13_lv_nmos  w=8u  l=2u  ng=4
+     as=2.72p  ad=2.72p  ps=12.72u  pd=12.72u

* ------------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------------
xmp   vcc   o1    vdd   vdd  sg13_lv_pmos  w=300u  l=0.13u  ng=30
+     as=57p    ad=54p    ps=324u    pd=306u
xcm   o1    vcc   cap_cmim  w=20u  l=20u
xmpd  o1    enb   vss   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1
+     as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

.ends lna_feed
