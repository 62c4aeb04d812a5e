dhacf ring stage 1 noise at a trip point
.include header.spice
.include ring_osc.spice
.include tap_buffer.spice
.param level=1 fstop=28meg
.csparam fstop={fstop}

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

$ the last argument turns on the per-device vectors
noise v(tap) vload dec 20 1 $&fstop 1

$ spectra in V/sqrt(Hz), one column a device
$ xring.xr1 sits between two sources here and shows zero. It is kept so that
$ the file names every device of the deck.
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata spectrum.dat inoise_spectrum onoise_spectrum
+ onoise_n.xring.xn1.nsg13_lv_nmos
+ onoise_n.xring.xn2.nsg13_lv_nmos
+ onoise_n.xring.xn3.nsg13_lv_nmos
+ onoise_n.xring.xn4.nsg13_lv_nmos
+ onoise_n.xring.xn5.nsg13_lv_nmos
+ onoise_n.xring.xp1.nsg13_lv_pmos
+ onoise_n.xring.xp2.nsg13_lv_pmos
+ onoise_n.xring.xp3.nsg13_lv_pmos
+ onoise_n.xring.xp4.nsg13_lv_pmos
+ onoise_n.xring.xp5.nsg13_lv_pmos
+ onoise_n.xring.xr1.nr1
+ onoise_n.xtap.xn1.nsg13_lv_nmos
+ onoise_n.xtap.xn2.nsg13_lv_nmos
+ onoise_n.xtap.xn3.nsg13_lv_nmos
+ onoise_n.xtap.xn4.nsg13_lv_nmos
+ onoise_n.xtap.xn5.nsg13_lv_nmos
+ onoise_n.xtap.xp1.nsg13_lv_pmos
+ onoise_n.xtap.xp2.nsg13_lv_pmos
+ onoise_n.xtap.xp3.nsg13_lv_pmos
+ onoise_n.xtap.xp4.nsg13_lv_pmos
+ onoise_n.xtap.xp5.nsg13_lv_pmos
+ onoise_n.xclock.xn1.nsg13_lv_nmos
+ onoise_n.xclock.xn2.nsg13_lv_nmos
+ onoise_n.xclock.xn3.nsg13_lv_nmos
+ onoise_n.xclock.xn4.nsg13_lv_nmos
+ onoise_n.xclock.xn5.nsg13_lv_nmos
+ onoise_n.xclock.xp1.nsg13_lv_pmos
+ onoise_n.xclock.xp2.nsg13_lv_pmos
+ onoise_n.xclock.xp3.nsg13_lv_pmos
+ onoise_n.xclock.xp4.nsg13_lv_pmos
+ onoise_n.xclock.xp5.nsg13_lv_pmos
setplot noise2
print onoise_total
.endc
.end
