* ==============================================================================
* nf.spice : noise figure against 50 ohm at 290 K
* ==============================================================================
* The source and load are noiseless in the deck, so the input-referred noise
* is the circuit's own, and the reference stays 4kTR at 290 K at any corner.
setplot noise1
let nf_140_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_140_db
