* The including deck sets faradaic_source, the bench current in parallel with the 20 Mohm.
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc

* RANDLES CELL
* Anodic current leaves the channel at we. vfaradaic reads the bench source.
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
ifaradaic we_src cell_mid {faradaic_source}
vfaradaic we we_src 0

.csparam loop_stop={first_valid_time + 258*loop_period}
.control
save v(bit_out) v(bit_valid) v(overload) v(we) v(cell_mid) v(xchannel.int_out) i(vfaradaic) i(vvdda) i(vdvdd)
tran 10n $&loop_stop
wrdata loop.txt v(bit_out) v(bit_valid) v(overload) v(we) v(cell_mid) v(xchannel.int_out) i(vfaradaic) i(vvdda) i(vdvdd)
.endc
