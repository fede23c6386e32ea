* The including deck sets range_level, alt_level (0 or 1) and clock_pulses, and
* connects the electrode between we and ce.
.include $ROOT/benches/timing.inc

* SUPPLIES AND REFERENCES
* The reference current has its own supply so that analog power leaves it out.
vvdda vdda_src 0 pwl 0 {vdda_ramp > 0 ? 0 : vdd} {max(vdda_ramp, 1n)} {vdd}
rvdda vdda_src vdda 1
vvss vss 0 0
* The logic rail comes up after the operating point, which the benches that
* start from unpowered supplies (vdda_ramp) also need; the logic then holds
* the integrator reset and dumps both copies, long before any reading.
vdvdd dvdd_src 0 pwl 0 0 {dvdd_start} 0 {dvdd_start + 1u} {dvdd}
rdvdd dvdd_src dvdd 1
vref_supply ref_supply 0 pwl 0 {vdda_ramp > 0 ? 0 : vdd} {max(vdda_ramp, 1n)} {vdd}
vredox_src vredox_src 0 1.0
rredox vredox_src vredox 1k
iiref ref_supply iref 600n
riref_shunt ref_supply iref 1g

* LOGIC INPUTS
vclk clk_src 0 pulse 0 {dvdd} {clock_delay} {clock_edge} {clock_edge} {clock_period/2 - clock_edge}
+ {clock_period} {clock_pulses}
rclk clk_src clk 50
vrst_n rst_n_src 0 pwl 0 0 {release_time} 0 {release_time + 1n} {dvdd}
rrst_n rst_n_src rst_n 1k
vrange_b range_b_src 0 pwl 0 {range_level*dvdd} {range_switch_1} {range_level*dvdd}
+ {range_switch_1 + 2n} {(1 - range_level)*dvdd} {range_switch_2} {(1 - range_level)*dvdd} {range_switch_2 + 2n} {range_level*dvdd}
rrange_b range_b_src range_b 1k
valt_test alt_test_src 0 {alt_level*dvdd}
ralt_test alt_test_src alt_test 1k

* CHANNEL
.include $ROOT/circuits/core.sp
.include $ROOT/circuits/channel.sp
xchannel vdda dvdd vss we ce ce vredox iref clk rst_n range_b alt_test bit_out bit_valid overload channel
cload_bit_out bit_out 0 20f
cload_bit_valid bit_valid 0 20f
cload_overload overload 0 20f

* KLU takes about a tenth off a channel run. It breaks .noise, which no
* channel bench runs. Device bypass would take a fifth off, but it moved
* we_kick in loop_pos250 from 3.8 to 4.9 mV, so it stays off.
.option method=gear maxord=2 klu
