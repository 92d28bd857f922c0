* ==============================================================================
* mu.spice : Edwards-Sinsky mu of the current sp plot
* ==============================================================================
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
