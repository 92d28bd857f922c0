* ==============================================================================
* lna_match_12.spice : interstage match, stage 1 to stage 2
* ==============================================================================

* The stub is the only DC path to the collector, so it comes ahead of the DC
* block.  Its RF short is a cap_cmim at its far end, grounded like the rest of
* the network, and the core's vc port feeds that node through rsil, which
* damps the in-core strip and C_C below the band.  L and R as in
* lna_match_in, with R for a Q of 15 at fq.

.subckt lna_match_12 in out vc vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lstub = 74.7p   $ tunes c1 together with the series C
.param wdec  = 40u     $ RF short at the stub's end
.param lline = 3.2p    $ bridges the 8 um from c1 to b2
.param wblk  = 4.23u   $ DC block, steps c1 down to b2

* Shunt stub
ls     in    n1    {lstub}
rs     n1    n4    {2*3.14159265*fq*lstub/qual}
xcdec  n4    vss   cap_cmim  w={wdec}  l={wdec}

* Feed from the core
* About 18 ohm, the characteristic impedance of the in-core strip against the
* two capacitors, so the resonance near 30 GHz has a Q near 1.
xrdmp  n4    vc    vss  rsil  w=2u  l=4u  b=0

* DC block
xcblk  in    n2    cap_cmim  w={wblk}  l={wblk}

* Series line
cl1    n2    vss   {lline/(z0*z0)/2}
ll     n2    n3    {lline}
rl     n3    out   {2*3.14159265*fq*lline/qual}
cl2    out   vss   {lline/(z0*z0)/2}

.ends lna_match_12
