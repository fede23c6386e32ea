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
* A known charge into we after the first bit_valid, with the clock stopped,
* gives the feedback capacitance as drawn and extracted, parasitics included.
.param cal_delay=18u cal_current=20n cal_width=2u
ical 0 we pulse 0 {cal_current} {first_valid_time + cal_delay} 1n 1n {cal_width} 1
.csparam cal_delay={cal_delay} cal_charge={cal_current*(cal_width + 1n)}

.csparam gain_stop={gain_stop}
.options reltol=1e-5
.control
save v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
tran 10n $&gain_stop
wrdata gain.txt v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
* the post reads the pulse from here, so it is stated once
echo "cal_delay_s = $&cal_delay" > calibration.txt
echo "cal_charge_c = $&cal_charge" >> calibration.txt
.endc
.end
