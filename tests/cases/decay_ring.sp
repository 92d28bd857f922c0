* decay_ring : a 50 GHz ring kicked at 0.1 ns with a known time constant

bring  ring 0    v = u(time - 0.1n)*exp(-(time - 0.1n)/TAU)*abs(sin(2*3.14159265*50e9*(time - 0.1n)))
rring  ring 0    1k

.control
tran 0.2p 4n 0 0.2p
let swing = v(ring)
.include MEASURE_DIR/decay.spice
.endc
.end
