Range A to B to A at a small input
* range_b changes twice off the clock grid, each change 64 bits after the
* conversion it ends has started.
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc
.param range_switch_1={first_valid_time + 64*loop_period + 317.3n}
.param range_switch_2={range_switch_1 + (hold_periods + 2 + 64)*loop_period + 411.9n}

* ZERO-CURRENT INPUT AND SOURCE
* 6 nA sits inside range B and near mid-scale in range A.
cdouble_layer we 0 500p
isource we 0 6n

.csparam aba_stop={range_switch_2 + (hold_periods + 2 + 65)*loop_period}
.control
save v(bit_out) v(bit_valid) v(xchannel.gate_src) v(xchannel.gate_snk)
tran 10n $&aba_stop
wrdata aba.txt v(bit_out) v(bit_valid) v(xchannel.gate_src) v(xchannel.gate_snk)
.endc
.end
