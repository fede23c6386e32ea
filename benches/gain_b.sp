Range B gain from the charge of each forced window
* Forced alternating feedback at zero input; the post reads the charge that
* entered we over each loop period, at count 15 with strobe low.
.param range_level=1 alt_level=1
.include $ROOT/benches/channel_setup.inc
.param clock_pulses={first_valid_edge + 16*32 + 15 + 1}
.param gain_stop={first_valid_time + 30*loop_period}

* ZERO-CURRENT INPUT
cdouble_layer we 0 500p

* FEEDBACK CAPACITOR CALIBRATION
* 40 fC into we, 18 us after the first bit_valid with the clock stopped, gives
* the feedback capacitance as drawn and extracted, parasitics included.
ical 0 we pulse 0 20n {first_valid_time + 18u} 1n 1n 2u 1

.csparam gain_stop={gain_stop}
.options reltol=1e-5
.control
save v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
tran 10n $&gain_stop
wrdata gain.txt v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
.endc
.end
