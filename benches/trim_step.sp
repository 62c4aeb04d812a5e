trim array capacitance against code at 55 MHz
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.include ../circuit/trim_array.spice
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
vcode5 pin5 0 dc 0
vcode6 pin6 0 dc 0
rcode0 pin0 b0 1k
rcode1 pin1 b1 1k
rcode2 pin2 b2 1k
rcode3 pin3 b3 1k
rcode4 pin4 b4 1k
rcode5 pin5 b5 1k
rcode6 pin6 b6 1k
rnext0 0 n0 1k
rnext1 0 n1 1k
rnext2 0 n2 1k
rnext3 0 n3 1k
rnext4 0 n4 1k
rnext5 0 n5 1k
rnext6 vdd n6 1k

xtrim inner b0 b1 b2 b3 b4 b5 b6 vdd 0 trim_array
xnext innernext n0 n1 n2 n3 n4 n5 n6 vdd 0 trim_array

* open bottom plates start near their settled level
* Their mean is set by junction leakage and takes microseconds to settle at the cold corner.
.ic v(xtrim.xbit6_0.plate)=0.17 v(xtrim.xbit6_1.plate)=0.17 v(xtrim.xbit6_2.plate)=0.17 v(xtrim.xbit6_3.plate)=0.17
+ v(xtrim.xbit6_4.plate)=0.17 v(xtrim.xbit6_5.plate)=0.17 v(xtrim.xbit6_6.plate)=0.17 v(xtrim.xbit6_7.plate)=0.17
+ v(xtrim.xbit6_8.plate)=0.17 v(xtrim.xbit6_9.plate)=0.17 v(xtrim.xbit6_10.plate)=0.17 v(xtrim.xbit6_11.plate)=0.17
+ v(xtrim.xbit6_12.plate)=0.17 v(xtrim.xbit6_13.plate)=0.17 v(xtrim.xbit6_14.plate)=0.17 v(xtrim.xbit6_15.plate)=0.17
+ v(xtrim.xbit6_16.plate)=0.17 v(xtrim.xbit6_17.plate)=0.17 v(xtrim.xbit6_18.plate)=0.17 v(xtrim.xbit6_19.plate)=0.17
+ v(xtrim.xbit6_20.plate)=0.17 v(xtrim.xbit6_21.plate)=0.17 v(xtrim.xbit6_22.plate)=0.17 v(xtrim.xbit6_23.plate)=0.17
+ v(xtrim.xbit6_24.plate)=0.17 v(xtrim.xbit6_25.plate)=0.17 v(xtrim.xbit6_26.plate)=0.17 v(xtrim.xbit6_27.plate)=0.17
+ v(xtrim.xbit6_28.plate)=0.17 v(xtrim.xbit6_29.plate)=0.17 v(xtrim.xbit6_30.plate)=0.17 v(xtrim.xbit6_31.plate)=0.17
+ v(xtrim.xbit6_32.plate)=0.17 v(xtrim.xbit6_33.plate)=0.17 v(xtrim.xbit6_34.plate)=0.17 v(xtrim.xbit6_35.plate)=0.17
+ v(xtrim.xbit6_36.plate)=0.17 v(xtrim.xbit6_37.plate)=0.17 v(xtrim.xbit6_38.plate)=0.17 v(xtrim.xbit6_39.plate)=0.17
+ v(xtrim.xbit6_40.plate)=0.17 v(xtrim.xbit6_41.plate)=0.17 v(xtrim.xbit6_42.plate)=0.17 v(xtrim.xbit6_43.plate)=0.17
+ v(xtrim.xbit6_44.plate)=0.17 v(xtrim.xbit6_45.plate)=0.17 v(xtrim.xbit6_46.plate)=0.17 v(xtrim.xbit6_47.plate)=0.17
+ v(xtrim.xbit6_48.plate)=0.17 v(xtrim.xbit6_49.plate)=0.17 v(xtrim.xbit6_50.plate)=0.17 v(xtrim.xbit6_51.plate)=0.17
+ v(xtrim.xbit6_52.plate)=0.17 v(xtrim.xbit6_53.plate)=0.17 v(xtrim.xbit6_54.plate)=0.17 v(xtrim.xbit6_55.plate)=0.17
+ v(xtrim.xbit6_56.plate)=0.17 v(xtrim.xbit6_57.plate)=0.17 v(xtrim.xbit6_58.plate)=0.17 v(xtrim.xbit6_59.plate)=0.17
+ v(xtrim.xbit6_60.plate)=0.17 v(xtrim.xbit6_61.plate)=0.17 v(xtrim.xbit6_62.plate)=0.17 v(xtrim.xbit6_63.plate)=0.17
+ v(xnext.xbit0_0.plate)=0.17 v(xnext.xbit1_0.plate)=0.17 v(xnext.xbit1_1.plate)=0.17 v(xnext.xbit2_0.plate)=0.17
+ v(xnext.xbit2_1.plate)=0.17 v(xnext.xbit2_2.plate)=0.17 v(xnext.xbit2_3.plate)=0.17 v(xnext.xbit3_0.plate)=0.17
+ v(xnext.xbit3_1.plate)=0.17 v(xnext.xbit3_2.plate)=0.17 v(xnext.xbit3_3.plate)=0.17 v(xnext.xbit3_4.plate)=0.17
+ v(xnext.xbit3_5.plate)=0.17 v(xnext.xbit3_6.plate)=0.17 v(xnext.xbit3_7.plate)=0.17 v(xnext.xbit4_0.plate)=0.17
+ v(xnext.xbit4_1.plate)=0.17 v(xnext.xbit4_2.plate)=0.17 v(xnext.xbit4_3.plate)=0.17 v(xnext.xbit4_4.plate)=0.17
+ v(xnext.xbit4_5.plate)=0.17 v(xnext.xbit4_6.plate)=0.17 v(xnext.xbit4_7.plate)=0.17 v(xnext.xbit4_8.plate)=0.17
+ v(xnext.xbit4_9.plate)=0.17 v(xnext.xbit4_10.plate)=0.17 v(xnext.xbit4_11.plate)=0.17 v(xnext.xbit4_12.plate)=0.17
+ v(xnext.xbit4_13.plate)=0.17 v(xnext.xbit4_14.plate)=0.17 v(xnext.xbit4_15.plate)=0.17 v(xnext.xbit5_0.plate)=0.17
+ v(xnext.xbit5_1.plate)=0.17 v(xnext.xbit5_2.plate)=0.17 v(xnext.xbit5_3.plate)=0.17 v(xnext.xbit5_4.plate)=0.17
+ v(xnext.xbit5_5.plate)=0.17 v(xnext.xbit5_6.plate)=0.17 v(xnext.xbit5_7.plate)=0.17 v(xnext.xbit5_8.plate)=0.17
+ v(xnext.xbit5_9.plate)=0.17 v(xnext.xbit5_10.plate)=0.17 v(xnext.xbit5_11.plate)=0.17 v(xnext.xbit5_12.plate)=0.17
+ v(xnext.xbit5_13.plate)=0.17 v(xnext.xbit5_14.plate)=0.17 v(xnext.xbit5_15.plate)=0.17 v(xnext.xbit5_16.plate)=0.17
+ v(xnext.xbit5_17.plate)=0.17 v(xnext.xbit5_18.plate)=0.17 v(xnext.xbit5_19.plate)=0.17 v(xnext.xbit5_20.plate)=0.17
+ v(xnext.xbit5_21.plate)=0.17 v(xnext.xbit5_22.plate)=0.17 v(xnext.xbit5_23.plate)=0.17 v(xnext.xbit5_24.plate)=0.17
+ v(xnext.xbit5_25.plate)=0.17 v(xnext.xbit5_26.plate)=0.17 v(xnext.xbit5_27.plate)=0.17 v(xnext.xbit5_28.plate)=0.17
+ v(xnext.xbit5_29.plate)=0.17 v(xnext.xbit5_30.plate)=0.17 v(xnext.xbit5_31.plate)=0.17

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* every code at one ac point
setplot const
let omega = 2*pi*55e6
let capacitance = vector(128)
let code = 0
while code < 128
  let remainder = code
  let k = 0
  while k < 7
    let level = $supply*(remainder - 2*floor(remainder/2))
    alter vcode$&k dc = $&level
    let remainder = floor(remainder/2)
    let k = k + 1
  end
  ac lin 1 55meg 55meg
  let admittance = (v(drive) - v(node))/100/v(node)
  let value = real(imag(admittance)/const.omega*1e15)
  set result = "$&value"
  if const.code = 127
    let value = real(abs(v(xtrim.xbit0_0.plate)/v(node))/const.omega*1e12)
    set tau = "$&value"
  end
  setplot const
  let capacitance[code] = $result
  destroy all
  let code = code + 1
end

let step = vector(127)
let n = 0
while n < 127
  let step[n] = capacitance[n+1] - capacitance[n]
  let n = n + 1
end

let c0 = capacitance[0]
let c1 = capacitance[1]
let c2 = capacitance[2]
let c31 = capacitance[31]
let c32 = capacitance[32]
let c63 = capacitance[63]
let c64 = capacitance[64]
let c127 = capacitance[127]
let step_0_1 = capacitance[1] - capacitance[0]
let step_1_2 = capacitance[2] - capacitance[1]
let step_31_32 = capacitance[32] - capacitance[31]
let step_63_64 = capacitance[64] - capacitance[63]
let step_mean = (capacitance[127] - capacitance[0])/127
let step_min = vecmin(step)
let step_max = vecmax(step)
let span = capacitance[127] - capacitance[0]
let span_below = capacitance[64] - capacitance[0]
let span_above = capacitance[127] - capacitance[64]
let tau_unit = $tau
let tau_share = tau_unit/7000*100
let monotonic = step_min gt 0
echo "c0_fF = $&c0"
echo "c1_fF = $&c1"
echo "c2_fF = $&c2"
echo "c31_fF = $&c31"
echo "c32_fF = $&c32"
echo "c63_fF = $&c63"
echo "c64_fF = $&c64"
echo "c127_fF = $&c127"
echo "step_0_1_fF = $&step_0_1"
echo "step_1_2_fF = $&step_1_2"
echo "step_31_32_fF = $&step_31_32"
echo "step_63_64_fF = $&step_63_64"
echo "step_mean_fF = $&step_mean"
echo "step_min_fF = $&step_min"
echo "step_max_fF = $&step_max"
echo "monotonic = $&monotonic"

* every step, from code n to n + 1
let n = 0
while n < 127
  let value = step[n]
  echo "step_fF_from_$&n = $&value"
  let n = n + 1
end
echo "span_fF = $&span"
echo "span_below_64_fF = $&span_below"
echo "span_above_64_fF = $&span_above"
echo "ron_tau_ps = $&tau_unit"
echo "ron_tau_pct_of_7ns = $&tau_share"

* codes 63 and 64 side by side over the full swing
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
alter vcode5 dc = $supply
alter vcode6 dc = 0
save v(node) v(nodenext) i(vsense) i(vsensenext)
tran 50p 0.3u 0 50p
meas tran time_low min_at v(node) from=0.2u to=0.21818u
let time_end = time_low + 1/55e6
meas tran time_high max_at v(node) from=$&time_low to=$&time_end
meas tran low63 find v(node) at=$&time_low
meas tran high63 find v(node) at=$&time_high
meas tran low64 find v(nodenext) at=$&time_low
meas tran high64 find v(nodenext) at=$&time_high
meas tran charge63 integ i(vsense) from=$&time_low to=$&time_high
meas tran charge64 integ i(vsensenext) from=$&time_low to=$&time_high
let swing63 = charge63/(high63 - low63)*1e15
let swing64 = charge64/(high64 - low64)*1e15
let swing_step = swing64 - swing63
echo "swing_c63_fF = $&swing63"
echo "swing_c64_fF = $&swing64"
echo "swing_step_63_64_fF = $&swing_step"
.endc
.end
