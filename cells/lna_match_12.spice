* ==============================================================================
* lna_match_12.spice : interstage match, stage 1 to stage 2
* ==============================================================================

* The stub is the only DC path to the collector, so it comes ahead of the DC
* block.  L and R as in lna_match_in, with R for a Q of 15 at fq.

.subckt lna_match_12 in out vc vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lstub = 64.7p   $ tunes c1 together with the series C
.param lline = 2p      $ strap into b2
.param wblk  = 5.88u   $ DC block, 53 fF, steps c1 down to b2

* Shunt stub
ls     in    n1    {lstub}
rs     n1    vc    {2*3.14159265*fq*lstub/qual}

* DC block
xcblk  in    n2    cap_cmim  w={wblk}  l={wblk}

* Series line
cl1    n2    vss   {lline/(z0*z0)/2}
ll     n2    n3    {lline}
rl     n3    out   {2*3.14159265*fq*lline/qual}
cl2    out   vss   {lline/(z0*z0)/2}

.ends lna_match_12
