ring reference bandgap loop
.include $ROOT/circuit/ring_ref.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vrun pd_b 0 {vdd}

* loop broken at the mirror gate
* the amplifier drives a high impedance into the gate capacitance, so neither injection
* alone gives the loop gain. Voltage and current are injected in turn and combined.
xamp a b drive nb pd_b vdd vss ring_ref_amp
vinject drive gate dc 0 ac 0
iinject 0 gate dc 0 ac 0
xcore gate a b nb vref vdd vss ring_ref_core
xstart gate vref pd_b vdd vss ring_ref_start
cload vref 0 25f

* the bandgap also rests at zero current, so the operating point is steered to the running one
.nodeset v(gate)={vdd-0.55} v(xamp.o1)={vdd-0.55} v(a)=0.6 v(b)=0.6 v(vref)=0.75

.control
op
echo "loop_vref = $&v(vref)"

alter vinject ac = 1
ac dec 40 100 1g
let loop_voltage = -v(drive) / v(gate)

alter vinject ac = 0
alter iinject ac = 1
ac dec 40 100 1g
let loop_current = -i(vinject) / (1 + i(vinject))
let loop_voltage = ac1.loop_voltage
let loop = (loop_voltage * loop_current - 1) / (loop_voltage + loop_current + 2)
let loop_gain = abs(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = db(loop_gain[0])
echo "dc_loop_gain_db = $&dc_gain_db"

meas ac unity_gain when loop_gain=1 fall=1
meas ac crossing_phase find loop_phase at=unity_gain
let phase_margin = 180 + crossing_phase
let unity_mhz = unity_gain / 1e6

* a loop whose gain at the lowest frequency is not negative feedback gets no figures
let negative = (loop_phase[0] gt -170) and (loop_phase[0] lt 10)
if negative
  echo "unity_gain_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&phase_margin"
end
.endc
.end
