Start-up with the logic supply 100 us after vdda
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc
.param dvdd_start=100u release_time=102u

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg

.csparam vdda_level={vdd}
.csparam release={release_time}
.control
save v(we) v(xchannel.vwe) v(xchannel.xcore.xgated_ref.src_gate_b) v(xchannel.xcore.xgated_ref.snk_gate_b)
tran 10n $&release
let we_error = v(we) - v(xchannel.vwe)
meas tran we_low min we_error from=1u to=$&release
meas tran we_high max we_error from=1u to=$&release
meas tran src_gate_b_min min v(xchannel.xcore.xgated_ref.src_gate_b) from=0 to=$&release
meas tran snk_gate_b_min min v(xchannel.xcore.xgated_ref.snk_gate_b) from=0 to=$&release
let switch_gate_min = min(src_gate_b_min, snk_gate_b_min)
let gated = switch_gate_min lt vdda_level/2
let we_deviation_mv = max(abs(we_low), abs(we_high))*1e3
echo "gated = $&gated"
echo "switch_gate_min_v = $&switch_gate_min"
echo "we_deviation_mv = $&we_deviation_mv"
.endc
.end
