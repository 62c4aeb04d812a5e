ring_osc capacitance on the loaded node at 50 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27
.param vdd=1.2
.include ../../circuit/ring_osc.spice
.include ../../circuit/tap_buffer.spice
.option method=gear reltol=1e-4

* the node sits midway between the trip points with stage 3's output held at
* either rail, and the load pin's susceptance is read
vsupply vdd 0 {vdd}
vground vss 0 0
vload load 0 dc 0 ac 1
vfeed xring.s3 0 0
xring load tap vdd vss ring_osc
xtap tap sense sense_b vdd vss tap_buffer
xclock tap clock clock_b vdd vss tap_buffer

.control
let supply = @vsupply[dc]
let level = 0.45 * supply
alter vload dc = $&level
foreach feed 0 1
  let rail = $feed * supply
  alter vfeed dc = $&rail
  ac lin 1 50meg 50meg
  let capacitance = -imag(i(vload)) / (2 * pi * 50e6) * 1e15
  echo "stage_load_ff_s3_$feed = $&capacitance"
  destroy all
end
.endc
.end
