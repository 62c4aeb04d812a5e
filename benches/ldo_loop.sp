ring_ldo loop gain, broken at the error amplifier's input
.include $ROOT/circuit/ring_ldo.spice

* the inductor holds the loop's dc point and the capacitor injects the test signal into
* the amplifier's feedback input, so the divider tap returns the loop gain
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 0.75

* the reference runs from a supply of its own, so its current adds to the regulator's
vbandgap bandgap 0 {vdd}
xreference reference vss bandgap vss ring_ref
vpowerdown pd 0 0
xamp vref fb pd vdd_ring vdd vss ldo_amp
xdivider vdd_ring tap vss ldo_divider
xdecap vdd_ring vss ldo_decap
lbreak tap fb 1g
cinject fb inject 1
vinject inject 0 dc 0 ac 1
iload vdd_ring 0 dc 0

.control

* quiescent current of reference and regulator, rings stopped
* Each is solved with the other's supply off, which converges where the pair did not.
* An operating point counts only if its loop regulates in it, since a failed one comes
* back from a transient and would still print a current.
alter vbandgap dc = 0
op
let supply = v(vdd)
let tap_error = abs(v(tap) - v(vref))
let output = v(vdd_ring)
let regulator_ok = (tap_error lt 5e-3) and (output gt 1) and (output lt 1.07)
let regulator = -i(vsupply)
set supply = "$&supply"
set regulator_ok = "$&regulator_ok"
set regulator = "$&regulator"
destroy all
alter vbandgap dc = $supply
alter vsupply dc = 0
op
let bandgap_output = v(reference)
let reference_ok = (bandgap_output gt 0.7) and (bandgap_output lt 0.8)
let reference = -i(vbandgap)
set reference_ok = "$&reference_ok"
set reference = "$&reference"
destroy all
if $regulator_ok and $reference_ok
  let quiescent = ($regulator + $reference) * 1e6
  echo "quiescent_ua = $&quiescent"
end
alter vbandgap dc = 0
alter vsupply dc = $supply

* phase margin at each load
* A load without a unity-gain crossing, whose operating point does not regulate, or
* whose loop gain at 1 hz is not negative feedback clears its found flag, and a figure
* that includes that load is not printed.
set margin_stopped = 0
set stopped_found = 0
set margin_running = 1000
set running_found = 1
set unity_gain = 0
set unity_found = 0
foreach load 0 20u 60u 100u 150u
  alter iload dc = $load
  op
  let regulating = abs(v(tap) - v(vref)) lt 5e-3
  set regulating = "$&regulating"
  ac dec 40 1 1g
  let loop_gain = -v(tap) / v(fb)
  let magnitude = db(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  let crossing = -1
  let phase_at_crossing = 0
  meas ac crossing when magnitude=0 fall=1
  meas ac phase_at_crossing find phase at=crossing
  let margin = 180 + phase_at_crossing
  let negative = (phase[0] gt -170) and (phase[0] lt 10)
  let found = (crossing gt 0) and $regulating and negative
  if $load = 0
    set margin_stopped = "$&margin"
    set stopped_found = "$&found"
  else
    if found
      let worst = $margin_running
      if margin lt worst
        set margin_running = "$&margin"
      end
    else
      set running_found = 0
    end
    if ($load = 60u) and found
      let crossing_mhz = crossing / 1e6
      set unity_gain = "$&crossing_mhz"
      set unity_found = 1
    end
  end
  destroy all
end

let stopped = $margin_stopped
let running = $margin_running
let unity = $unity_gain
if $stopped_found
  echo "phase_margin_stopped_deg = $&stopped"
end
if $running_found
  echo "phase_margin_running_deg = $&running"
end
if $stopped_found and $running_found
  let worst = running
  if stopped lt running
    let worst = stopped
  end
  echo "phase_margin_deg = $&worst"
end
if $unity_found
  echo "unity_gain_mhz = $&unity"
end
.endc
.end
