Range B gain from the charge of each forced window
* Forced alternating feedback at zero input; the post reads the charge that
* entered we over each loop period, at count 15 with strobe low.
.param range_level=1 alt_level=1
.include $ROOT/benches/channel_setup.inc
.param clock_pulses={first_valid_edge + 16*32 + 15 + 1}
.param gain_stop={first_valid_time + 17*loop_period}

* ZERO-CURRENT INPUT
cdouble_layer we 0 500p

* FEEDBACK CAPACITOR PROBE
vprobe probe 0 pwl 0 0 {gain_stop} {gain_stop*1e4}
xcf_probe probe 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.csparam gain_stop={gain_stop}
.csparam probe_stop={gain_stop - 1u}
.options reltol=1e-5
.control
save v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out) i(vprobe)
tran 10n $&gain_stop
meas tran probe_current avg i(vprobe) from=10u to=$&probe_stop
let feedback_pf = -probe_current/1e4*1e12
echo "feedback_pf = $&feedback_pf"
wrdata gain.txt v(clk) v(bit_out) v(bit_valid) v(we) v(xchannel.int_out)
.endc
.end
