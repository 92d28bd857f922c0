* pixel_sp : macro transducer gain into the detector input

.include ../cells/lna_top.spice
.include harness.spice

* ------------------------------------------------------------------------------
* Supply, references and enable
* ------------------------------------------------------------------------------
vsup   sup       0      {vdd}
xgrid  sup       vdd    bench_grid
xiref  iref      vdd    0      bench_iref
xirefd iref_det  vdd    0      bench_iref  current=50u
ven    drive     0      {vdd}
xen    en        drive  0      bench_enable

* ------------------------------------------------------------------------------
* Source and readout
* ------------------------------------------------------------------------------
vsrc   src       0      dc 0 ac 1
rsrc   src       rfin   50
csmps  vid_s     0      0.2p
csmpd  vid_d     0      0.2p

* ------------------------------------------------------------------------------
* Pixel, opened at the detector input
* ------------------------------------------------------------------------------
* The blocks of pixel_top, connected here as it connects them, because the
* meter must sit between rfout and the detector, and pixel_top has no net
* there to reach from outside.
xmacro rfin      rfout  vdd    0      iref   en     lna_top
vmeter rfout     din    0
xswd   en        iref_det      vbd    vdd    0      lna_switch
xdet   din       vbd    vid_s  vid_d  vdd    0      lna_det

.control
* ------------------------------------------------------------------------------
* Power into the detector against the available power
* ------------------------------------------------------------------------------
* The source's open-circuit amplitude is 1, so the available power is
* 1/(4 x 50 ohm) in the same units as Re(V I*).  The match cells keep their
* Q of 15 at 140 GHz over the whole sweep, which damps them far below the
* band, where the gain is small anyway.
ac lin 599 1e9 300e9

let gain = 4*50*real(v(din)*conj(i(vmeter)))
meas ac gain_140_lin find gain at=140e9
meas ac gain_min_lin min  gain from=130e9 to=150e9
let gt_140_db = 10*log10(gain_140_lin)
let gt_min_db = 10*log10(gain_min_lin)
print gt_140_db gt_min_db

* ------------------------------------------------------------------------------
* Noise bandwidth
* ------------------------------------------------------------------------------
* Two and three macros are estimated as G^2 and G^3, as if each macro drove
* the next as it drives the detector.
.include measure/bn_gain.spice
.endc

.end
