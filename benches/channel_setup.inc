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

* CLOCK
* 32 MHz through 50 ohm, with 2.7 ns edges (10 to 90 %). Its shape,
* dvdd/2*(1 + tanh(4*sin(...))), has no corner, so it sets no time point of
* its own: a pulse source's four corners cost 18 time points a clock period,
* most of a channel run. Rising edge k crosses mid-rail 10 ps before
* clock_edge_time + k*clock_period; the clock stops low after clock_pulses
* rising edges, counted from k = 0. ngspice puts a braced parameter into a
* B source's expression as bare text, so each stands in parentheses.
.param clock_edge_time={clock_delay + clock_edge}
.param clock_crossing={clock_edge_time - 10p}
.param clock_stop={clock_edge_time + (clock_pulses - 0.25)*clock_period}
bclk clk_src 0 v=({dvdd/2})*(1 + tanh(4*sin(2*pi*(time - ({clock_crossing}))/({clock_period}))))*u(({clock_stop}) - time)
rclk clk_src clk 50

* TIME POINTS AT THE LOGIC'S OUTPUT EDGES
* The logic's outputs change on three rising edges of each loop period:
* strobe rises entering count 31, the period's decisions come entering count
* 0, and range B's gates close entering count 1. This source's corners put a
* time point 10 ps after each of them, where the clock stands 7 mV above
* mid-rail, so the logic sees those edges on time and its outputs move 1.1 ns
* after them. The other edges only advance the count, and the logic sees
* each at the first time point after it, at most one 10 ns step late.
.param output_edge_phase={first_valid_edge - 1 - 32*floor((first_valid_edge - 1)/32)}
vlogic_edges logic_edges 0 pulse 0 1 {clock_edge_time + output_edge_phase*clock_period}
+ {clock_period} {loop_period - 2*clock_period} {clock_period} {loop_period}

* A time point at the last rising edge, for the benches that stop the clock
* and read at which count it stopped.
vclock_last clock_last 0 pwl 0 0 {clock_edge_time + (clock_pulses - 1)*clock_period} 0
+ {clock_edge_time + (clock_pulses - 1)*clock_period + 1n} 1

* LOGIC INPUTS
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
