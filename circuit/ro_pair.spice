* ro_pair: sensing ring with its five-bit array, reference ring with its seven-bit array, tap buffers
.subckt ro_pair electrode ts0 ts1 ts2 ts3 ts4 tr0 tr1 tr2 tr3 tr4 tr5 tr6
+ sense sense_b ref ref_b sense_clk ref_clk vdd_ring vdd vss

* sensing ring, electrode on its loaded node
xring_s electrode tap_s vdd_ring vss ring_osc
xsense_s electrode ts0 ts1 ts2 ts3 ts4 vdd_ring vss sense_array

* reference ring
xring_r load_r tap_r vdd_ring vss ring_osc
xtrim_r load_r tr0 tr1 tr2 tr3 tr4 tr5 tr6 vdd_ring vss trim_array

* c_ref in two halves, placed either side of the centre line
xcref1 load_r vss cap_cmim w=5.75u l=5.75u     $ 0.04 beat ratio at code 64, typical, so slow and fast trim about equally far from it
xcref2 load_r vss cap_cmim w=5.75u l=5.75u

* tap buffers, mixer phases and clock outputs
* Both buffers of a ring hang on its tap, so the clock pin load never reaches the mixer phases.
xtap_s tap_s sense sense_b vdd vss tap_buffer
xclock_s tap_s sense_clk sense_clk_b vdd vss tap_buffer
xtap_r tap_r ref ref_b vdd vss tap_buffer
xclock_r tap_r ref_clk ref_clk_b vdd vss tap_buffer
.ends ro_pair
