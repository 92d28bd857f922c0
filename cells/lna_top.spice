* ==============================================================================
* lna_top.spice : 140 GHz LNA macro, blocks connected
* ==============================================================================

* fq is the frequency at which the match cells' lines and inductors have a
* Q of 15.  Benches leave it at 140 GHz except in the segmented mu sweeps.

.subckt lna_top rfin rfout vdd vss iref en fq=140e9

xswitch  en    iref  vb    vdd   vss   lna_switch
xcore    b1    b2    b3    c1    c2    c3    e1    e2    e3
+        vc1   vc2   vc3   vb    vdd   vss   lna_core

xmin     rfin  b1    e1    vss   lna_match_in   fq={fq}
xm12     c1    b2    vc1   vss   lna_match_12   fq={fq}
xm23     c2    b3    vc2   vss   lna_match_23   fq={fq}
xmout    c3    rfout vc3   vss   lna_match_out  fq={fq}

* Emitter ground of stages 2 and 3
* 5 pH is the estimated via stack and strap from each emitter to the ground
* plane.  It costs about 0.25 dB a stage, so it is kept in every bench.
le2      e2    ne2   5p
re2      ne2   vss   {2*3.14159265*fq*5p/15}
le3      e3    ne3   5p
re3      ne3   vss   {2*3.14159265*fq*5p/15}

.ends lna_top
