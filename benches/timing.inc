* CONVERSION TIMING
* hold_periods is HOLD_PERIODS of the conversion control. rst_n is released
* at release_time. Two clock edges later the counter starts, and the first
* bit_valid comes at clock edge first_valid_edge (counted from zero), one
* period after the hold ends. The edge count was read from a zero_b run.
.param clock_period=31.25n clock_delay=5n loop_period=1u
* Rising clock edge k stands at clock_delay + clock_edge + k*clock_period
* (benches/channel_setup.inc).
.param clock_edge=5n
.param vdda_ramp=0 dvdd_start=0.5u release_time=2u hold_periods=64
.param first_valid_edge={ceil((release_time - clock_delay - clock_edge)/clock_period) + 2 + 32*(hold_periods + 1) - 1}
.param first_valid_time={clock_delay + clock_edge + first_valid_edge*clock_period}
* range_b toggles at these two times, never reached unless a deck sets them
.param range_switch_1=1 range_switch_2=2
