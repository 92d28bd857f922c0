* ==============================================================================
* mu_band.spice : least mu where both ports reflect under 0.9
* ==============================================================================
* Runs after mu.spice in the same sp plot.  Points outside the band are lifted
* above every mu of the sweep, so the least of the lifted vector is the least
* inside.  A sweep with no such point stops the run with an error, because a
* figure read from outside the band would be no stability margin at all.
let in_band = (mag(s_1_1) lt 0.9) and (mag(s_2_2) lt 0.9)
if mean(in_band) > 0
  let band_mu = in_band*mu + (1 - in_band)*(vecmax(mu) + 1)
  let mu_band_min = vecmin(band_mu)

  let band_index = 0
  while band_mu[band_index] > mu_band_min
    let band_index = band_index + 1
  end
  let mu_band_f_ghz = real(frequency[band_index])/1e9

  print mu_band_min
  print mu_band_f_ghz
else
  echo "error: no point of the sweep has both |S11| and |S22| under 0.9"
end
