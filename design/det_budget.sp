* det_budget : detector alone, fixed drive, responsivity and noise

.include ../cells/lna_det.spice
.include ../benches/harness.spice

.param amp = 0
.param td  = 0

.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vsup   sup    0     {vdd}
xgrid  sup    vdd   bench_grid
xiref  vbd    vdd   0     bench_iref  current=50u

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* 100 ohm behind 10 pF, which is open at video frequencies.  The delivered
* power is read ahead of the block, because the block recharges for
* nanoseconds after the source starts, and that current times the base bias
* would read as power.
vsrc   src    0     dc 0 ac 1 sin(0 {amp} 140e9 {td})
rsrc   src    nsrc  100   noisy=0
vin    nsrc   nblk  0
cblk   nblk   in    10p

xdut   in     vbd   vid_s vid_d vdd   0     lna_det

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(nsrc) i(vin) v(vdd) v(vbd) v(vid_s) v(vid_d)
.save @q.xdut.xqs.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic]

.control
* ------------------------------------------------------------------------------
* Responsivity
* ------------------------------------------------------------------------------
* A dark record of 210 cycles from the operating point, then a lit one with
* -35 dBm available from 100 ohm, near what the macro delivers, at 128
* steps a cycle
let period  = 1/140e9
let cycles  = 210
let tstep   = period/128
let tstop   = 2*cycles*period
let drive   = sqrt(8*100*316.2e-9)
let rsource = 100
let delay   = cycles*period

alterparam amp = $&drive
alterparam td  = $&delay
reset
tran $&tstep $&tstop 0 $&tstep

let isig   = 1e6*@q.xdut.xqs.qnpn13g2[ic]
let idark  = 1e6*@q.xdut.xqd.qnpn13g2[ic]
let drop_s = v(vdd) - v(vid_s)
let drop_d = v(vdd) - v(vid_d)
.include ../benches/measure/detect.spice

* Per watt delivered into the input
let pin = 1e9*v(nsrc)*i(vin)
meas tran p_del_nw avg pin from=$&lit_from to=$&lit_end
let resp_del_kv_w = resp_kv_w*p_av_nw/p_del_nw
print resp_del_kv_w

* DC levels
meas tran vid_s_v avg v(vid_s) from=$&dark_from to=$&dark_end
meas tran vid_d_v avg v(vid_d) from=$&dark_from to=$&dark_end
meas tran vbd_v   avg v(vbd)   from=$&dark_from to=$&dark_end

set responsivity = $&resp_del_kv_w

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
save onoise_spectrum
noise v(vid_d, vid_s) vsrc lin 1 1e6 1e6
let noise_1m_nv = 1e9*onoise_spectrum
let nep_1m_pw   = noise_1m_nv/$responsivity
print noise_1m_nv nep_1m_pw

noise v(vid_d, vid_s) vsrc lin 1 1e3 1e3
let noise_1k_nv = 1e9*onoise_spectrum
let nep_1k_pw   = noise_1k_nv/$responsivity
print noise_1k_nv nep_1k_pw
.endc

.end
