* stage_ports : Y-parameters of stage 1 (b1 c1 e1) and stage 2 (b2 c2) in place

.include ../cells/lna_core.spice

* lbstrap, lcstrap, rbstrap, rcstrap and lepath are lna_top's, put in by design/match_design.py,
* so the ports sit where the match cells meet the drawn straps.

* ------------------------------------------------------------------------------
* Bias as in the macro
* ------------------------------------------------------------------------------
* Chokes stand in for the stubs and L_E at DC, so that they load nothing here.
vsup   vdd    0     {vdd}
biref  vdd    vb    i = 0.7m*(temper+273.15)/300.15
* An ideal follower stands in for lna_feed, which holds vcc at vb.
evcc   vcc    0     vb    0     1
lc1    vc1    c1    1u
lc2    vc2    c2    1u
lc3    vc3    c3    1u
le1    e1     0     1u
le2    e2     ne2   {lepath}
re2    ne2    0     {2*3.14159265*140e9*lepath/15}
le3    e3     ne3   {lepath}
re3    ne3    0     {2*3.14159265*140e9*lepath/15}

* ------------------------------------------------------------------------------
* Drawn straps, as in lna_top
* ------------------------------------------------------------------------------
lsb1   b1     nb1   {lbstrap}
rsb1   nb1    pb1   {rbstrap + 2*3.14159265*140e9*lbstrap/15}
lsc1   c1     nc1   {lcstrap}
rsc1   nc1    pc1   {rcstrap + 2*3.14159265*140e9*lcstrap/15}
lse1   e1     ne1   {lepath}
rse1   ne1    pe1   {2*3.14159265*140e9*lepath/15}
lsb2   b2     nb2   {lbstrap}
rsb2   nb2    pb2   {rbstrap + 2*3.14159265*140e9*lbstrap/15}
lsc2   c2     nc2   {lcstrap}
rsc2   nc2    pc2   {rcstrap + 2*3.14159265*140e9*lcstrap/15}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
vp1    p1     0     dc 0 ac 1 portnum 1 z0 50
vp2    p2     0     dc 0 ac 0 portnum 2 z0 50
vp3    p3     0     dc 0 ac 0 portnum 3 z0 50
vp4    p4     0     dc 0 ac 0 portnum 4 z0 50
vp5    p5     0     dc 0 ac 0 portnum 5 z0 50
cp1    p1     pb1   1
cp2    p2     pc1   1
cp3    p3     pe1   1
cp4    p4     pb2   1
cp5    p5     pc2   1

xcore  b1 b2 b3 c1 c2 c3 e1 e2 e3 vc1 vc2 vc3 vb vcc vdd 0 lna_core

.control
sp lin 41 100e9 200e9
wrdata stage_ports.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3 s_4_4 s_4_5 s_5_4 s_5_5
.endc
.end
