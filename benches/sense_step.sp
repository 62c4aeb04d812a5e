sensing array capacitance against code at 55 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../circuit/sense_array.spice
.option method=gear reltol=1e-4

* node drive, mid-swing bias for ac, 0.2 to 1.0 V for the transient
vdrive drive 0 dc 0.6 ac 1 sin(0.6 0.4 55meg)
rdrive drive node 100
rnext drive nodenext 100
vsense node inner dc 0
vsensenext nodenext innernext dc 0

* static trim pins
vsupply vdd 0 dc {vdd}
vcode0 pin0 0 dc 0
vcode1 pin1 0 dc 0
vcode2 pin2 0 dc 0
vcode3 pin3 0 dc 0
vcode4 pin4 0 dc 0
rcode0 pin0 b0 1k
rcode1 pin1 b1 1k
rcode2 pin2 b2 1k
rcode3 pin3 b3 1k
rcode4 pin4 b4 1k
rnext0 0 n0 1k
rnext1 0 n1 1k
rnext2 0 n2 1k
rnext3 0 n3 1k
rnext4 vdd n4 1k

xtrim inner b0 b1 b2 b3 b4 vdd 0 sense_array
xnext innernext n0 n1 n2 n3 n4 vdd 0 sense_array

* open bottom plates start near their settled level
* Their mean is set by junction leakage and takes microseconds to settle at the cold corner.
.ic v(xtrim.xbit4_0.plate)=0.17 v(xtrim.xbit4_1.plate)=0.17 v(xtrim.xbit4_2.plate)=0.17 v(xtrim.xbit4_3.plate)=0.17
+ v(xtrim.xbit4_4.plate)=0.17 v(xtrim.xbit4_5.plate)=0.17 v(xtrim.xbit4_6.plate)=0.17 v(xtrim.xbit4_7.plate)=0.17
+ v(xtrim.xbit4_8.plate)=0.17 v(xtrim.xbit4_9.plate)=0.17 v(xtrim.xbit4_10.plate)=0.17 v(xtrim.xbit4_11.plate)=0.17
+ v(xtrim.xbit4_12.plate)=0.17 v(xtrim.xbit4_13.plate)=0.17 v(xtrim.xbit4_14.plate)=0.17 v(xtrim.xbit4_15.plate)=0.17
+ v(xnext.xbit0_0.plate)=0.17 v(xnext.xbit1_0.plate)=0.17 v(xnext.xbit1_1.plate)=0.17 v(xnext.xbit2_0.plate)=0.17
+ v(xnext.xbit2_1.plate)=0.17 v(xnext.xbit2_2.plate)=0.17 v(xnext.xbit2_3.plate)=0.17 v(xnext.xbit3_0.plate)=0.17
+ v(xnext.xbit3_1.plate)=0.17 v(xnext.xbit3_2.plate)=0.17 v(xnext.xbit3_3.plate)=0.17 v(xnext.xbit3_4.plate)=0.17
+ v(xnext.xbit3_5.plate)=0.17 v(xnext.xbit3_6.plate)=0.17 v(xnext.xbit3_7.plate)=0.17

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* every code at one ac point
setplot const
let omega = 2*pi*55e6
let capacitance = vector(32)
let code = 0
while code < 32
  let remainder = code
  let k = 0
  while k < 5
    let level = $supply*(remainder - 2*floor(remainder/2))
    alter vcode$&k dc = $&level
    let remainder = floor(remainder/2)
    let k = k + 1
  end
  ac lin 1 55meg 55meg
  let admittance = (v(drive) - v(node))/100/v(node)
  let value = real(imag(admittance)/const.omega*1e15)
  set result = "$&value"
  if const.code = 31
    let value = real(abs(v(xtrim.xbit0_0.plate)/v(node))/const.omega*1e12)
    set tau = "$&value"
  end
  setplot const
  let capacitance[code] = $result
  destroy all
  let code = code + 1
end

let step = vector(31)
let n = 0
while n < 31
  let step[n] = capacitance[n+1] - capacitance[n]
  let n = n + 1
end

let c0 = capacitance[0]
let c1 = capacitance[1]
let c15 = capacitance[15]
let c16 = capacitance[16]
let c31 = capacitance[31]
let step_0_1 = capacitance[1] - capacitance[0]
let step_7_8 = capacitance[8] - capacitance[7]
let step_15_16 = capacitance[16] - capacitance[15]
let step_mean = (capacitance[31] - capacitance[0])/31
let step_min = vecmin(step)
let step_max = vecmax(step)
let span = capacitance[31] - capacitance[0]
let tau_unit = $tau
let tau_share = tau_unit/7000*100
let monotonic = step_min gt 0
echo "c0_fF = $&c0"
echo "c1_fF = $&c1"
echo "c15_fF = $&c15"
echo "c16_fF = $&c16"
echo "c31_fF = $&c31"
echo "step_0_1_fF = $&step_0_1"
echo "step_7_8_fF = $&step_7_8"
echo "step_15_16_fF = $&step_15_16"
echo "step_mean_fF = $&step_mean"
echo "step_min_fF = $&step_min"
echo "step_max_fF = $&step_max"
echo "monotonic = $&monotonic"

* every step, from code n to n + 1
let n = 0
while n < 31
  let value = step[n]
  echo "step_fF_from_$&n = $&value"
  let n = n + 1
end
echo "span_fF = $&span"
echo "ron_tau_ps = $&tau_unit"
echo "ron_tau_pct_of_7ns = $&tau_share"

* codes 15 and 16 side by side over the full swing
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = 0
save v(node) v(nodenext) i(vsense) i(vsensenext)
tran 50p 0.3u 0 50p
meas tran time_low min_at v(node) from=0.2u to=0.21818u
let time_end = time_low + 1/55e6
meas tran time_high max_at v(node) from=$&time_low to=$&time_end
meas tran low15 find v(node) at=$&time_low
meas tran high15 find v(node) at=$&time_high
meas tran low16 find v(nodenext) at=$&time_low
meas tran high16 find v(nodenext) at=$&time_high
meas tran charge15 integ i(vsense) from=$&time_low to=$&time_high
meas tran charge16 integ i(vsensenext) from=$&time_low to=$&time_high
let swing15 = charge15/(high15 - low15)*1e15
let swing16 = charge16/(high16 - low16)*1e15
let swing_step = swing16 - swing15
echo "swing_c15_fF = $&swing15"
echo "swing_c16_fF = $&swing16"
echo "swing_step_15_16_fF = $&swing_step"
.endc
.end
