* bn_shape : noise bandwidth of a gain given in closed form

vsrc   a    0    dc 0 ac 1
rload  a    0    50

.control
ac lin POINTS START STOP
let f = real(frequency)
let gain = SHAPE
.include MEASURE_DIR/bn_gain.spice
.endc
.end
