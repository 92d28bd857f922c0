* ==============================================================================
* stage_gain.sp : stage 2 of lna_core as a two-port at its bias
* ==============================================================================

* The model sections, .temp and the vdd parameter are put ahead of this deck
* by design/stage_gain.py, as the sign-off tool does for the benches.

.include ../cells/lna_core.spice

.param fq = 140e9

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* An ideal PTAT source stands in for lna_switch and the reference mirror.
vsup    vdd    0      {vdd}
biref   0      vb     i = 0.7m*(temper+273.15)/300.15
* An ideal follower stands in for lna_feed, which holds vcc at vb.
evcc    vcc    0      vb     0      1

* ------------------------------------------------------------------------------
* Collector feeds
* ------------------------------------------------------------------------------
* 1 H chokes stand in for the match-cell stubs, which are the only DC path to
* each collector.  Q1 and Q3 need theirs too, or they saturate and pull vb.
lfeed1  c1     vc1    1
vic2    vc2    nc2    0
lfeed2  nc2    c2     1
lfeed3  c3     vc3    1

* ------------------------------------------------------------------------------
* Emitter grounds
* ------------------------------------------------------------------------------
le2     e2     ne2    5p
re2     ne2    0      {2*3.14159265*fq*5p/15}
le3     e3     ne3    5p
re3     ne3    0      {2*3.14159265*fq*5p/15}

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xcore   b1     b2     b3     c1     c2     c3     0      e2     e3
+       vc1    vc2    vc3    vb     vcc    vdd    0      lna_core

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
cblk1   p1     b2     1
cblk2   p2     c2     1
vport1  p1     0      dc 0 ac 1 portnum 1 z0 50
vport2  p2     0      dc 0 ac 0 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames

* Bias of Q2
op
let ic2  = i(vic2)
let vbc2 = v(b2) - v(c2)
wrdata op.dat ic2 vbc2

* Two-port
sp lin 3 130e9 150e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
