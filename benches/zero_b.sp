Zero-input error, range B, forced alternating feedback
* The clock stops at count 15 of the 32nd gated period, so both copies stay
* dumped while the double layer's charge settles onto the feedback capacitor.
.param range_level=1 alt_level=1
.include $ROOT/benches/channel_setup.inc
.param clock_pulses={first_valid_edge + 31*32 + 15 + 1}
.param zero_stop={first_valid_time + 142u}

* ZERO-CURRENT INPUT
* the electrode's double layer alone, with the control amplifier unloaded
cdouble_layer we 0 500p

* FEEDBACK CAPACITOR CALIBRATION
* A known charge into we after the leakage interval gives the feedback
* capacitance as drawn and extracted, parasitics included.
.param cal_delay=130u cal_current=20n cal_width=2u
ical 0 we pulse 0 {cal_current} {first_valid_time + cal_delay} 1n 1n {cal_width} 1
.csparam cal_delay={cal_delay} cal_charge={cal_current*(cal_width + 1n)}

.csparam zero_stop={zero_stop}
.options reltol=1e-5
.control
save v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
tran 10n $&zero_stop
wrdata zero.txt v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
* the post reads the pulse from here, so it is stated once
echo "cal_delay_s = $&cal_delay" > calibration.txt
echo "cal_charge_c = $&cal_charge" >> calibration.txt
.endc
.end
