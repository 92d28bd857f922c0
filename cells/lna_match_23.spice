* ==============================================================================
* lna_match_23.spice : interstage match, stage 2 to stage 3
* ==============================================================================

* The stub is the only DC path to the collector, so it comes ahead of the DC
* block.  L and R as in lna_match_in, with R for a Q of 15 at fq.

.subckt lna_match_23 in out vc vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lstub = 62.8p   $ tunes c2 together with the series C
.param lline = 2p      $ strap into b3
.param wblk  = 5.33u   $ DC block, 44 fF, steps c2 down to b3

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

.ends lna_match_23
