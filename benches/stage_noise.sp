dhacf ring stage 1 noise at a trip point
.include header.spice
.include ring_osc.spice
.include tap_buffer.spice
.param level=1

* The loaded node is held by the source and stage 3's output is forced to the
* rail that it holds while the node heads for this trip point, so stage 1 is
* open-loop. level=1 gives the upper trip point (node rising), level=0 the lower.
vsupply vdd 0 {vdd}
vground vss 0 0
vload load 0 dc 0 ac 1
vfeed xring.s3 0 {level * vdd}
xring load tap vdd vss ring_osc
xtap tap sense sense_b vdd vss tap_buffer
xclock tap clock clock_b vdd vss tap_buffer

.control
let supply = @vsupply[dc]
dc vload 0 $&supply 1m
let middle = supply / 2
let slope = deriv(v(tap))
meas dc trip when v(tap)=middle
meas dc gain find slope when v(tap)=middle
alter vload dc = $&trip
op
let load_current = -i(vload)
print load_current
noise v(tap) vload dec 20 1k 100g
setplot noise2
print onoise_total
.endc
.end
