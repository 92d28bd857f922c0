* transistor_sp : S-parameters of the transistor macro, enabled

.include header.spice
.include cells.spice
.include root/cells/lna_top.spice
.include root/benches/harness.spice
.include root/benches/sp_fixture.spice

ven    drive  0     {vdd}

.control
sp lin 300 1e9 300e9
wrdata transistor_sp.txt s_1_1 s_2_1 s_2_2
.endc

.end
