* The including deck sets overload_source, the bench current in parallel with
* the Randles cell, whose 20 Mohm alone carries about 50 nA.
.param range_level=1 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
ioverload we cell_mid {overload_source}

.csparam dvdd_level={dvdd}
.csparam held_from={first_valid_time - 0.5u}
.csparam overload_stop={first_valid_time + 60*loop_period}
.control
save v(bit_valid) v(overload) v(we) v(xchannel.vwe)
tran 10n $&overload_stop
meas tran overload_max max v(overload)
let overload_raised = overload_max gt dvdd_level/2
let we_error = v(we) - v(xchannel.vwe)
wrdata overload.txt we_error v(bit_valid) v(overload)
meas tran we_low min we_error from=$&held_from to=$&overload_stop
meas tran we_high max we_error from=$&held_from to=$&overload_stop
let we_deviation_mv = max(abs(we_low), abs(we_high))*1e3
echo "overload = $&overload_raised"
echo "we_deviation_mv = $&we_deviation_mv"
.endc
