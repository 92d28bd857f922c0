* settle_step : supply current with a known tail after a 100 ns edge

vsup   sup  0    1.2
bload  sup  0    i = u(time - 100n)*2m*(1 + TAIL*exp(-(time - 100n)/20n) + SPIKE*(u(time - 500n) - u(time - 510n)))

.control
tran 0.1n STOP
.include MEASURE_DIR/settle.spice
.endc
.end
