* ==============================================================================
* detect.spice : responsivity from a dark and a lit record
* ==============================================================================
* Reads isig and idark (uA) and drop_s and drop_d (V across each load) of a
* transient whose source is off for its first record and on for its second,
* each of "cycles" periods, with the source's EMF amplitude "drive" (V) and
* resistance "rsource" (ohm).  Each record is read over its last 100 cycles.
let dark_end  = cycles*period
let lit_end   = 2*cycles*period
let dark_from = dark_end - 100*period
let lit_from  = lit_end - 100*period

* Short runs
* A run that stops early would be read on whatever it has, so it prints no
* figure instead.
if time[length(time) - 1] < lit_end*(1 - 1e-6)
  echo Error: the transient ends before its lit record does
else
  meas tran i_s_dark_ua avg isig   from=$&dark_from to=$&dark_end
  meas tran i_d_dark_ua avg idark  from=$&dark_from to=$&dark_end
  meas tran drop_s_v    avg drop_s from=$&dark_from to=$&dark_end
  meas tran drop_d_v    avg drop_d from=$&dark_from to=$&dark_end
  meas tran i_s_lit_ua  avg isig   from=$&lit_from  to=$&lit_end
  meas tran i_d_lit_ua  avg idark  from=$&lit_from  to=$&lit_end

  * Drift over the dark record
  * An operating point that failed and became a transient one keeps moving,
  * so a drift past 0.1 % voids the figure.
  let i_s_drift_pct = 100*(i_s_dark_ua/isig[0] - 1)
  let i_d_drift_pct = 100*(i_d_dark_ua/idark[0] - 1)
  print i_s_drift_pct i_d_drift_pct
  if abs(i_s_drift_pct) > 0.1 or abs(i_d_drift_pct) > 0.1
    echo Error: the detector currents drift over the dark record
  else
    let r_l_ohm      = 1e6*(drop_s_v/i_s_dark_ua + drop_d_v/i_d_dark_ua)/2
    let p_av_nw      = 1e9*drive^2/(8*rsource)
    let delta_i_s_ua = i_s_lit_ua - i_s_dark_ua
    let delta_i_d_ua = i_d_lit_ua - i_d_dark_ua
    let resp_kv_w    = r_l_ohm*(delta_i_s_ua - delta_i_d_ua)/p_av_nw
    print r_l_ohm p_av_nw delta_i_s_ua delta_i_d_ua resp_kv_w
  end
end
