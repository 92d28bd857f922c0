* ==============================================================================
* settle.spice : supply current settling and settled power
* ==============================================================================
* Reads i(vsup) and v(sup) of a transient with the enable edge at 100 ns that
* runs to 1.1 us.  The windows are index ranges, so the grid is made even.
linearize
let step   = time[1] - time[0]
let last   = length(time) - 1
let first  = floor(150n/step + 0.5)
let tail   = floor(1u/step + 0.5)

* Short runs
* An index past the end is clamped silently, so a run that stops early would
* be measured on whatever it has.  It prints no figure instead.
if time[last] < 1.1u - step
  echo Error: the transient ends before 1.1 us, so there is no settled window
else
  let idd      = -i(vsup)
  let mean_idd = mean(idd[tail,last])
  let high     = vecmax(idd[first,last]) - mean_idd
  let low      = mean_idd - vecmin(idd[first,last])

  let settle_error_pct = 100*max(high, low)/mean_idd
  let pdc_mw           = 1e3*v(sup)[last]*mean_idd
  print settle_error_pct pdc_mw
end
