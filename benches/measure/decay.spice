* ==============================================================================
* decay.spice : late over early peak of a kick response
* ==============================================================================
* Reads the vector swing of a transient kicked near 0.1 ns that runs to 4 ns.
meas tran early max swing from=0.1n to=1n
meas tran late  max swing from=3n   to=4n
let kick_decay = late/early
print kick_decay
