* ==============================================================================
* lna_match_in.spice : input match and emitter degeneration
* ==============================================================================

* Lines and inductors have no kit model.  Each is L with a series R for a Q of
* 15 at fq, and a line adds its shunt capacitance L/z0^2 split at both ends.
* fq is 140 GHz unless a bench moves it to rescale the loss.

.subckt lna_match_in rfin b1 e1 vss fq=140e9

.param qual  = 15
.param z0    = 60
.param lline = 14.4p   $ feed from the pad, at least the 36 um to b1
.param lbase = 65.6p   $ cancels the base's capacitive reactance
.param lemit = 5.46p   $ L_E outside the core; with the drawn emitter path, 10 pH
.param wblk  = 18u     $ DC block, 0.5 pF, charged through R_B in 3 ns

* DC block
xcin   rfin  n1    cap_cmim  w={wblk}  l={wblk}

* Series line
cl1    n1    vss   {lline/(z0*z0)/2}
ll     n1    n2    {lline}
rl     n2    n3    {2*3.14159265*fq*lline/qual}
cl2    n3    vss   {lline/(z0*z0)/2}

* Base inductor
lb     n3    n4    {lbase}
rb     n4    b1    {2*3.14159265*fq*lbase/qual}

* Emitter degeneration
le     e1    n5    {lemit}
re     n5    vss   {2*3.14159265*fq*lemit/qual}

.ends lna_match_in
