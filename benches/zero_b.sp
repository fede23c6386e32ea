Zero-input error, range B, forced alternating feedback
* The clock stops at count 15 of the 32nd gated period, so both copies stay
* dumped while the double layer's charge settles onto the feedback capacitor.
.param range_level=1 alt_level=1
.include $ROOT/benches/channel_setup.inc
.param clock_pulses={first_valid_edge + 31*32 + 15 + 1}
.param zero_stop={first_valid_time + 32*loop_period + 102u}

* ZERO-CURRENT INPUT
* the electrode's double layer alone, with the control amplifier unloaded
cdouble_layer we 0 500p

* FEEDBACK CAPACITOR PROBE
* Same kit device and size as the integrator's, read from its current under a
* 10 kV/s ramp in the same run, since d_cosim allows one analysis a deck.
vprobe probe 0 pwl 0 0 {zero_stop} {zero_stop*1e4}
xcf_probe probe 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.csparam zero_stop={zero_stop}
.csparam probe_stop={zero_stop - 5u}
.options reltol=1e-5
.control
save v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out) i(vprobe)
tran 10n $&zero_stop
meas tran probe_current avg i(vprobe) from=10u to=$&probe_stop
let feedback_pf = -probe_current/1e4*1e12
echo "feedback_pf = $&feedback_pf"
wrdata zero.txt v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
.endc
.end
