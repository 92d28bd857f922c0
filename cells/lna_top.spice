* ==============================================================================
* lna_top.spice : 140 GHz LNA macro, blocks connected
* ==============================================================================

* fq is the frequency at which the match cells' lines and inductors have a
* Q of 15.  Benches leave it at 140 GHz except in the segmented mu sweeps.

.subckt lna_top rfin rfout vdd vss iref en fq=140e9
xbody    rfin  rfout vdd   vss   iref  en    vcc   vcc   lna_top_open  fq={fq}
.ends lna_top

* The macro with the feed regulator's sense input (vs) brought out.  lna_top
* closes it at the core's vcc port; the loop-gain bench breaks it there.
.subckt lna_top_open rfin rfout vdd vss iref en vcc vs fq=140e9

* Drawn paths of the core that its extraction leaves out (layout/lna_core.py
* prints them): inductance from the drawn straps and stacks, and resistance
* of the cuts on nets that Magic leaves unresolved at an npn13G2.
.param lbstrap  = 5.41p    $ base bar over to its landing, up to its TopMetal2 port
.param lcstrap  = 5.31p    $ the same for the collector bar
.param rbstrap  = 2.48     $ cuts and metal from the base bar to its port
.param rcstrap  = 2.43     $ the same for the collector bar
.param lepath  = 4.54p    $ emitter down to the C_E plate and up its neck to the e port
.param lvc1    = 84.2p    $ vc1 strip down to C_C1, returned in the vss plane
.param lvc2    = 87.7p    $ the same for vc2
.param lvc3    = 56.3p    $ the same for vc3, nearer the plane's last finger

xswitch  en    iref  vbs   vdd   vss   lna_switch
xfeed    en    vb    vs    vcc   vdd   vss   lna_feed
xcore    b1    b2    b3    c1    c2    c3    e1    e2    e3
+        vc1   vc2   vc3   vb    vcc   vdd   vss   lna_core

xmin     rfin  pb1   pe1   vss   lna_match_in   fq={fq}
xm12     pc1   pb2   mvc1  vss   lna_match_12   fq={fq}
xm23     pc2   pb3   mvc2  vss   lna_match_23   fq={fq}
xmout    pc3   rfout mvc3  vss   lna_match_out  fq={fq}

* ------------------------------------------------------------------------------
* Base and collector straps
* ------------------------------------------------------------------------------
lsb1     b1    nb1   {lbstrap}
rsb1     nb1   pb1   {rbstrap + 2*3.14159265*fq*lbstrap/15}
lsb2     b2    nb2   {lbstrap}
rsb2     nb2   pb2   {rbstrap + 2*3.14159265*fq*lbstrap/15}
lsb3     b3    nb3   {lbstrap}
rsb3     nb3   pb3   {rbstrap + 2*3.14159265*fq*lbstrap/15}
lsc1     c1    nc1   {lcstrap}
rsc1     nc1   pc1   {rcstrap + 2*3.14159265*fq*lcstrap/15}
lsc2     c2    nc2   {lcstrap}
rsc2     nc2   pc2   {rcstrap + 2*3.14159265*fq*lcstrap/15}
lsc3     c3    nc3   {lcstrap}
rsc3     nc3   pc3   {rcstrap + 2*3.14159265*fq*lcstrap/15}

* ------------------------------------------------------------------------------
* Reference route
* ------------------------------------------------------------------------------
* The switch draws and extracts the route from the iref pin to its vb pin.
* The wire on from there to the core's vb port lies between the blocks and no
* script draws it, so it is budgeted: 0.5 ohm is about 90 um of 2 um TopMetal2
* and lowers the iref headroom by 0.3 mV at slow_cold.
rroute   vbs   vb    0.5

* ------------------------------------------------------------------------------
* Collector feeds
* ------------------------------------------------------------------------------
* Each stub has its own RF short in its match cell, so the in-core strip from
* the vc port to C_C carries only the feed.  Its wire resistance is in the
* extraction.
lvc1     mvc1  vc1   {lvc1}
lvc2     mvc2  vc2   {lvc2}
lvc3     mvc3  vc3   {lvc3}

* ------------------------------------------------------------------------------
* Emitter paths
* ------------------------------------------------------------------------------
* Stage 1 continues into L_E of the input network.
lse1     e1    ne1   {lepath}
rse1     ne1   pe1   {2*3.14159265*fq*lepath/15}

* Stages 2 and 3 are grounded right at their e ports.
le2      e2    ne2   {lepath}
re2      ne2   vss   {2*3.14159265*fq*lepath/15}
le3      e3    ne3   {lepath}
re3      ne3   vss   {2*3.14159265*fq*lepath/15}

.ends lna_top_open
