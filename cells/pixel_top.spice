* ==============================================================================
* pixel_top.spice : macro, detector bias switch and detector
* ==============================================================================

* The pixel's benches include this file after lna_top.spice.  The second
* lna_switch opens iref_det and pulls vbd low with the macro's own en.
.subckt pixel_top rfin vdd vss iref iref_det en vid_s vid_d
xmacro   rfin  rfout vdd   vss   iref  en    lna_top
xswitch  en    iref_det    vbd   vdd   vss   lna_switch
xdet     rfout vbd   vid_s vid_d vdd   vss   lna_det
.ends pixel_top
