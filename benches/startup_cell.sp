Start-up from unpowered supplies with the double layer charged to dl_initial
* dl_initial comes from the row's sweep. Every node starts at zero but the
* double layer, so the level shifters and the bias start as on a real power-up.
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc
.param vdda_ramp=10u dvdd_start=0 release_time=12u

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p ic={dl_initial}
rcharge_transfer we cell_mid 20meg

.csparam startup_stop={first_valid_time + 1u}
.control
save v(bit_valid) v(we) v(ce) v(cell_mid)
tran 10n $&startup_stop uic
meas tran first_valid when v(bit_valid)=0.9 rise=1
meas tran we_at find v(we) at=first_valid
meas tran ce_at find v(ce) at=first_valid
meas tran mid_at find v(cell_mid) at=first_valid
* settled, the double layer carries no current and the 5 kohm only the 20 Mohm's
let settled_v = (we_at - ce_at)*20e6/(20e6 + 5e3)
let dl_error_mv = (we_at - mid_at - settled_v)*1e3
echo "dl_error_mv = $&dl_error_mv"
let first_valid_us = first_valid*1e6
echo "first_valid_us = $&first_valid_us"
.endc
.end
