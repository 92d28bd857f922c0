* detect : pixel responsivity and NEP at 140 GHz

.include ../cells/lna_top.spice
.include ../cells/pixel_top.spice
.include harness.spice

.param amp = 0
.param td  = 0

* The operating point of the extracted pixel at 85 C with slow HBTs fails to
* converge at the default reltol.
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, references and enable
* ------------------------------------------------------------------------------
vsup   sup      0     {vdd}
xgrid  sup      vdd   bench_grid
xiref  iref     vdd   0     bench_iref
xidet  iref_det vdd   0     bench_iref  current=50u
ven    drive    0     {vdd}
xen    en       drive 0     bench_enable

* ------------------------------------------------------------------------------
* Source and readout
* ------------------------------------------------------------------------------
* Noiseless 50 ohm source
vsrc   src      0     dc 0 ac 1 sin(0 {amp} 140e9 {td})
rsrc   src      rfin  50    noisy=0
cvs    vid_s    0     0.2p
cvd    vid_d    0     0.2p

xdut   rfin     vdd   0     iref  iref_det en    vid_s vid_d  pixel_top

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd) v(vid_s) v(vid_d) i(vsup) i(v.xiref.vmeter) i(v.xidet.vmeter)
.save @q.xdut.xdet.xqs.qnpn13g2[ic] @q.xdut.xdet.xqd.qnpn13g2[ic]

.control
* ------------------------------------------------------------------------------
* Responsivity
* ------------------------------------------------------------------------------
* A dark record of 210 cycles from the operating point, then a lit one with
* -45 dBm available from 50 ohm, at 128 steps a cycle
let period  = 1/140e9
let cycles  = 210
let tstep   = period/128
let tstop   = 2*cycles*period
let drive   = sqrt(8*50*31.62e-9)
let rsource = 50
let delay   = cycles*period

alterparam amp = $&drive
alterparam td  = $&delay
reset
tran $&tstep $&tstop 0 $&tstep

let isig   = 1e6*@q.xdut.xdet.xqs.qnpn13g2[ic]
let idark  = 1e6*@q.xdut.xdet.xqd.qnpn13g2[ic]
let drop_s = v(vdd) - v(vid_s)
let drop_d = v(vdd) - v(vid_d)
.include measure/detect.spice

* Slow nodes over the dark record
let idd = -1e3*i(vsup)
meas tran idd_ma  avg idd      from=$&dark_from to=$&dark_end
meas tran vid_s_v avg v(vid_s) from=$&dark_from to=$&dark_end
meas tran vid_d_v avg v(vid_d) from=$&dark_from to=$&dark_end
let idd_drift_pct  = 100*(idd_ma/idd[0] - 1)
let vid_s_drift_mv = 1e3*(vid_s_v - v(vid_s)[0])
let vid_d_drift_mv = 1e3*(vid_d_v - v(vid_d)[0])
print idd_drift_pct vid_s_drift_mv vid_d_drift_mv

* Bench references, 0.7 mA and 50 uA x T / 300.15 K
let iref_ma    = 1e3*i(v.xiref.vmeter)
let iref_det_a = 1e6*i(v.xidet.vmeter)
meas tran iref_ma     avg iref_ma    from=$&dark_from to=$&dark_end
meas tran iref_det_ua avg iref_det_a from=$&dark_from to=$&dark_end

* The noise plots cannot see the transient's vectors.
set responsivity = $&resp_kv_w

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
