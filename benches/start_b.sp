Range B start at zero input, first 64 valid bits
.param range_level=1 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc

* ZERO-CURRENT INPUT
cdouble_layer we 0 500p

.csparam start_stop={first_valid_time + 66*loop_period}
.control
save v(bit_out) v(bit_valid)
tran 10n $&start_stop
wrdata start.txt v(bit_out) v(bit_valid)
.endc
.end
