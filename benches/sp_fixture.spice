* ==============================================================================
* sp_fixture.spice : supply, reference and ports of the .sp decks
* ==============================================================================

* The deck that includes this file drives node "drive" for en.  fq sets the
* frequency at which the match cells have their Q of 15.
.param fq = 140e9

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  iref   vdd   0     bench_iref
xen    en     drive 0     bench_enable

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
* Port 2 is the detector, 100 ohm with 10 fF across it, and nothing else.
vport1 rfin   0     dc 0 ac 1 portnum 1 z0 50
vport2 rfout  0     dc 0 ac 0 portnum 2 z0 100
cdet   rfout  0     10f

xdut   rfin   rfout vdd   0     iref  en    lna_top  fq={fq}
