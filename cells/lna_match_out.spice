* ==============================================================================
* lna_match_out.spice : output match into the detector
* ==============================================================================

* The stub is the only DC path to the collector, so it comes ahead of the DC
* block.  L and R as in lna_match_in, with R for a Q of 15 at fq.

.subckt lna_match_out c3 rfout vc3 vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lstub = 75.3p   $ tunes c3 together with the series C
.param lline = 2p      $ strap to the detector
.param wblk  = 3.21u   $ DC block, 16 fF, steps c3 down to 100 ohm

* Shunt stub
ls     c3    n1    {lstub}
rs     n1    vc3   {2*3.14159265*fq*lstub/qual}

* DC block
xcblk  c3    n2    cap_cmim  w={wblk}  l={wblk}

* Series line
cl1    n2    vss   {lline/(z0*z0)/2}
ll     n2    n3    {lline}
rl     n3    rfout {2*3.14159265*fq*lline/qual}
cl2    rfout vss   {lline/(z0*z0)/2}

.ends lna_match_out
