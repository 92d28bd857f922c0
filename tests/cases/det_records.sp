* det_records : known detector currents for the responsivity snippet

* Currents in uA and load drops in V, as node voltages.  The lit record
* begins at 1.5 ns, and the signal detector rings in for 100 ps.
bsig   ns  0  v = 50 + RAMP_S*time/1.5n + 20*sin(2*pi*140e9*time)
+                 + (time > 1.5n ? STEP_S + KICK*exp(-(time - 1.5n)/100p) : 0)
bdark  nd  0  v = 40 + RAMP_D*time/1.5n - 7*sin(2*pi*140e9*time)
+                 + (time > 1.5n ? STEP_D : 0)
vdrops es  0  0.5
vdropd ed  0  0.4

.control
let period  = 1/140e9
let cycles  = 210
let drive   = DRIVE
let rsource = RSOURCE
let tstep   = period/64
tran $&tstep STOP 0 $&tstep

let isig   = v(ns)
IDARK
let drop_s = v(es)
let drop_d = v(ed)
.include MEASURE_DIR/detect.spice
.endc
.end
