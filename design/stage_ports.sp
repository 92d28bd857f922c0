* stage_ports : Y-parameters of stage 1 (b1 c1 e1) and stage 2 (b2 c2) in place

.include ../cells/lna_core.spice

* ------------------------------------------------------------------------------
* Bias as in the macro
* ------------------------------------------------------------------------------
* Chokes stand in for the stubs and L_E at DC, so that they load nothing here.
vsup   vdd    0     {vdd}
biref  vdd    vb    i = 0.7m*(temper+273.15)/300.15
lc1    vc1    c1    1u
lc2    vc2    c2    1u
lc3    vc3    c3    1u
le1    e1     0     1u
le2    e2     ne2   5p
re2    ne2    0     {2*3.14159265*140e9*5p/15}
le3    e3     ne3   5p
re3    ne3    0     {2*3.14159265*140e9*5p/15}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
vp1    p1     0     dc 0 ac 1 portnum 1 z0 50
vp2    p2     0     dc 0 ac 0 portnum 2 z0 50
vp3    p3     0     dc 0 ac 0 portnum 3 z0 50
vp4    p4     0     dc 0 ac 0 portnum 4 z0 50
vp5    p5     0     dc 0 ac 0 portnum 5 z0 50
cp1    p1     b1    1
cp2    p2     c1    1
cp3    p3     e1    1
cp4    p4     b2    1
cp5    p5     c2    1

xcore  b1 b2 b3 c1 c2 c3 e1 e2 e3 vc1 vc2 vc3 vb vdd 0 lna_core

.control
sp lin 41 100e9 200e9
wrdata stage_ports.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3 s_4_4 s_4_5 s_5_4 s_5_5
.endc
.end
