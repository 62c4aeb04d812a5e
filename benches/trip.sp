dhacf ring stage 1 trip points
.include $ROOT/circuit/ring_osc.spice
.include $ROOT/circuit/tap_buffer.spice

* stage 3's output is held at the rail that it drives while the loaded node
* heads for each trip point, so stage 1 runs open loop
vsupply vdd 0 {vdd}
vground vss 0 0
vload load 0 0
vfeed xring.s3 0 0
xring load tap vdd vss ring_osc
xtap tap sense sense_b vdd vss tap_buffer
xclock tap clock clock_b vdd vss tap_buffer

.control
let supply = @vsupply[dc]
let middle = supply / 2

* node rising, stage 3 high
alter vfeed dc = $&supply
dc vload 0 $&supply 1m
meas dc upper when v(tap)=middle
let upper_fraction = upper / supply
echo "upper_trip_fraction = $&upper_fraction"

* node falling, stage 3 low
alter vfeed dc = 0
dc vload 0 $&supply 1m
meas dc lower when v(tap)=middle
let lower_fraction = lower / supply
echo "lower_trip_fraction = $&lower_fraction"
.endc
.end
