recover chain, mixer to schmitt
.param fref=55e6 ratio=0.04
.param fsense='(1-ratio)*fref' fbeat='ratio*fref'
.param tbeat='1/fbeat' tstart='2*tbeat' tend='10*tbeat' tstop='10.1*tbeat'

$ supplies
vblock vdd_block 0 {vdd}
vdrive vdd_drive 0 {vdd}
vidle vdd_idle 0 {vdd}
vload vdd_load 0 {vdd}

$ tap buffer stand-ins
.subckt pulse_driver in out vdd vss
XMN1 middle in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 middle in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 out middle vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ tap buffer output stage
XMP2 out middle vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends pulse_driver

vref_in ref_in 0 pulse(0 {vdd} 0 50p 50p {0.5/fref-50p} {1/fref})
vref_b_in ref_b_in 0 pulse({vdd} 0 0 50p 50p {0.5/fref-50p} {1/fref})
vsense_in sense_in 0 pulse(0 {vdd} 0 50p 50p {0.5/fsense-50p} {1/fsense})
vsense_b_in sense_b_in 0 pulse({vdd} 0 0 50p 50p {0.5/fsense-50p} {1/fsense})

xdrive_ref ref_in ref vdd_drive 0 pulse_driver
xdrive_ref_b ref_b_in ref_b vdd_drive 0 pulse_driver
xdrive_sense sense_in sense vdd_drive 0 pulse_driver
xdrive_sense_b sense_b_in sense_b vdd_drive 0 pulse_driver

$ unloaded copies, subtracted to leave the mixer load
xidle_ref ref_in ref_idle vdd_idle 0 pulse_driver
xidle_ref_b ref_b_in ref_b_idle vdd_idle 0 pulse_driver
xidle_sense sense_in sense_idle vdd_idle 0 pulse_driver
xidle_sense_b sense_b_in sense_b_idle vdd_idle 0 pulse_driver

$ routing from the tap buffers
xwire_ref ref 0 cparasitic c=4f
xwire_ref_b ref_b 0 cparasitic c=4f
xwire_sense sense 0 cparasitic c=4f
xwire_sense_b sense_b 0 cparasitic c=4f

$ chain
xmixer sense sense_b ref ref_b mixed vdd_block 0 tg_mixer
xwire_mixed mixed 0 cparasitic c=1f
xlowpass mixed filtered vdd_block 0 rc_lowpass
xwire_filtered filtered 0 cparasitic c=1f
xschmitt filtered beat vdd_block 0 schmitt

$ counter input flop
xwire_beat beat 0 cparasitic c=5f
XMNLOAD beat_b beat 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPLOAD beat_b beat vdd_load vdd_load sg13_lv_pmos w=0.3u l=0.13u ng=1

$ run and measurements
.option method=gear
.tran 0.5n {tstop}
.save v(beat) v(filtered) v(ref) i(vblock) i(vdrive) i(vidle)

.meas tran beat_period trig v(beat) val={vdd/2} td={tstart} rise=1 targ v(beat) val={vdd/2} td={tstart} rise=8
.meas tran beat_period_ns param='beat_period/7*1e9'
.meas tran beat_error_pct param='100*(beat_period/7*fbeat-1)'
.meas tran block_current avg i(vblock) from={tstart} to={tend}
.meas tran drive_current avg i(vdrive) from={tstart} to={tend}
.meas tran idle_current avg i(vidle) from={tstart} to={tend}
.meas tran block_power_uw param='-1e6*vdd*block_current'
.meas tran mixer_load_uw param='-1e6*vdd*(drive_current-idle_current)'
.meas tran power_uw param='block_power_uw+mixer_load_uw'
.meas tran filtered_max max v(filtered) from={tstart} to={tend}
.meas tran filtered_min min v(filtered) from={tstart} to={tend}
.meas tran filtered_max_rel param='filtered_max/vdd'
.meas tran filtered_min_rel param='filtered_min/vdd'

.csparam fref={fref} tstart={tstart} tend={tend}

.control
run

$ edges in eight beat periods
let half = vecmax(v(ref))/2
let above = v(beat) gt half
let inside = (time ge tstart) and (time le tend)
let points = length(above)
let steps = abs(above[1,points-1] - above[0,points-2]) * inside[1,points-1]
let edges = mean(steps) * length(steps)
echo "edges = $&edges"
let edges_per_beat = edges / 8
echo "edges_per_beat = $&edges_per_beat"

$ ripple at mid-level, rising slope, away from the trip kick
let ripple = 0
let crossing = 1
while crossing le 2
  meas tran mid_time when v(filtered)=$&half rise=$&crossing td=$&tstart
  let from_time = mid_time - 0.25/fref
  let to_time = mid_time + 0.25/fref
  meas tran level_start find v(filtered) at=$&from_time
  meas tran level_end find v(filtered) at=$&to_time
  let outside = (time lt from_time) or (time gt to_time)
  let detrended = v(filtered) - level_start - (time - from_time) * (level_end - level_start) / (to_time - from_time)
  let local = vecmax(detrended - 1e6*outside) - vecmin(detrended + 1e6*outside)
  if local gt ripple
    let ripple = local
  end
  let crossing = crossing + 1
end
let ripple_rel = ripple / (2*half)
echo "ripple_rel = $&ripple_rel"

$ beat swing, ripple taken off
meas tran swing_max max v(filtered) from=$&tstart to=$&tend
meas tran swing_min min v(filtered) from=$&tstart to=$&tend
let swing_rel = (swing_max - swing_min - ripple) / (2*half)
echo "swing_rel = $&swing_rel"
quit
.endc
.end
