* ==============================================================================
* bn_gain.spice : noise bandwidth of a power gain
* ==============================================================================
* Reads vector gain (linear power gain) of the current ac plot.  The sweep
* must reach from 1 to 300 GHz and hold 140 GHz.  Ratios are integrated by
* trapezoids over the whole sweep.
let freq = real(frequency)
let last = length(freq) - 1

if freq[0] gt 1e9
  echo Error: the sweep starts above 1 GHz
else
  if freq[last] lt 300e9
    echo Error: the sweep ends below 300 GHz
  else
    meas ac gain_140 find gain at=140e9
    if gain_140 le 0
      echo Error: the gain at 140 GHz is not positive
    else
      let ratio = gain/gain_140
      let width = freq[1,last] - freq[0,last - 1]

      * One, two and three macros in cascade
      let power = ratio
      let slices = 0.5*(power[1,last] + power[0,last - 1])*width
      let bn1_ghz = 1e-9*mean(slices)*length(slices)
      let power = ratio*ratio
      let slices = 0.5*(power[1,last] + power[0,last - 1])*width
      let bn2_ghz = 1e-9*mean(slices)*length(slices)
      let power = ratio*ratio*ratio
      let slices = 0.5*(power[1,last] + power[0,last - 1])*width
      let bn3_ghz = 1e-9*mean(slices)*length(slices)
      print bn1_ghz bn2_ghz bn3_ghz
    end
  end
end
