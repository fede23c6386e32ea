Start-up with the logic supply 100 us after vdda
* vdda ramps from zero, so the level shifters start from their power-up
* capacitors. The double layer starts discharged and has charged by about
* 50 us (startup_cell), so we is held from 60 us, before dvdd arrives.
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc
.param vdda_ramp=10u dvdd_start=100u release_time=102u

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p ic=0
rcharge_transfer we cell_mid 20meg

* The probes name the switch gates as the extracted core names them.
.csparam vdda_level={vdd}
.csparam release={release_time}
.control
save v(we) v(xchannel.vwe) v(xchannel.xcore.xgated_ref_src_gate_b) v(xchannel.xcore.xgated_ref_snk_gate_b)
+ v(xchannel.xcore.xgated_ref_src_gate) v(xchannel.xcore.xgated_ref_snk_gate)
tran 10n $&release uic
let we_error = v(we) - v(xchannel.vwe)
wrdata dvdd_late.txt we_error
meas tran we_low min we_error from=60u to=$&release
meas tran we_high max we_error from=60u to=$&release
* a copy reaches we through a switch whose gate is low, and is dumped through one whose gate is low
meas tran out_gate_min min v(xchannel.xcore.xgated_ref_src_gate_b) from=10u to=$&release
meas tran out_gate_min_snk min v(xchannel.xcore.xgated_ref_snk_gate_b) from=10u to=$&release
meas tran dump_gate_max max v(xchannel.xcore.xgated_ref_src_gate) from=10u to=$&release
meas tran dump_gate_max_snk max v(xchannel.xcore.xgated_ref_snk_gate) from=10u to=$&release
let gated = min(out_gate_min, out_gate_min_snk) lt vdda_level/2
let not_dumped = max(dump_gate_max, dump_gate_max_snk) gt vdda_level/2
let we_deviation_mv = max(abs(we_low), abs(we_high))*1e3
echo "gated = $&gated"
echo "not_dumped = $&not_dumped"
echo "we_deviation_mv = $&we_deviation_mv"
.endc
.end
