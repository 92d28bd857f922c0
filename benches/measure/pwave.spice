* ==============================================================================
* pwave.spice : port 1 reflection against 100 ohm and 10 fF
* ==============================================================================
* Port 1 has z0 = 100.  The reference is the load of the macro's own benches,
* and the power-wave definition reads zero when the input equals it.
let zin   = 100*(1 + s_1_1)/(1 - s_1_1)
let zref  = 1/(1/100 + j(2*pi*frequency*10e-15))
let gamma = (zin - zref)/(zin + conj(zref))

* An exact match makes db() fail on a zero, so the floor is -240 dB.
let gammadb = db(mag(gamma) + 1e-12)
meas sp s11_max_db max  gammadb from=130e9 to=150e9
meas sp s11_140_db find gammadb at=140e9

* Input as R in parallel with C
let yin    = 1/zin
let rin    = 1/real(yin)
let cin_ff = 1e15*imag(yin)/(2*pi*frequency)
meas sp r_in_140_ohm find rin    at=140e9
meas sp c_in_140_ff  find cin_ff at=140e9
