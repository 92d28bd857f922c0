* ==============================================================================
* lna_match_out.spice : output match into the detector
* ==============================================================================

* The stub is the only DC path to the collector, so it comes ahead of the DC
* block.  Its RF short is a cap_cmim at its far end, grounded like the rest of
* the network, and the core's vc port feeds that node through rsil, which
* damps the in-core strip and C_C below the band.  L and R as in
* lna_match_in, with R for a Q of 15 at fq.

.subckt lna_match_out c3 rfout vc3 vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lstub = 76.5p   $ tunes c3 together with the series C
.param wdec  = 40u     $ RF short at the stub's end
.param lline = 8p      $ bridges the 20 um from c3 to the core's edge
.param wblk  = 3.32u   $ DC block, steps c3 down to 100 ohm

* Shunt stub
ls     c3    n1    {lstub}
rs     n1    n4    {2*3.14159265*fq*lstub/qual}
xcdec  n4    vss   cap_cmim  w={wdec}  l={wdec}

* Feed from the core
* About 18 ohm, the characteristic impedance of the in-core strip against the
* two capacitors, so the resonance near 30 GHz has a Q near 1.
xrdmp  n4    vc3   vss  rsil  w=2u  l=4u  b=0

* DC block
xcblk  c3    n2    cap_cmim  w={wblk}  l={wblk}

* Series line
cl1    n2    vss   {lline/(z0*z0)/2}
ll     n2    n3    {lline}
rl     n3    rfout {2*3.14159265*fq*lline/qual}
cl2    rfout vss   {lline/(z0*z0)/2}

.ends lna_match_out
