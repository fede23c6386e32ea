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

* SETTLED REFERENCE
* A copy of the bias, the control amplifier and the integrator held in reset
* drives the cell's resistors without the double layer, so it settles soon
* after the supply ramp and its we minus mid is the settled double-layer
* voltage. It stands in for an operating point, which can't follow the
* transient because the cosimulation can't be started twice. The channel's
* own we and ce are no reference at first_valid, where the start of
* conversion kicks both by up to 30 mV. Under mismatch the copy would draw
* offsets of its own, so the row must stay without samples.
xsettled_bias vdda vss vredox settled_vwe settled_vdump settled_ib_ctrl settled_ib_int settled_ib_buf settled_vwe settled_vdump bias
xsettled_amp vdda vss vredox settled_ce settled_ce settled_ib_ctrl ctrl_amp
xsettled_int vdda vss settled_vwe settled_we settled_out vdda settled_ib_int integrator
rsettled_solution settled_ce settled_mid 5k
rsettled_charge_transfer settled_we settled_mid 20meg

.csparam startup_stop={first_valid_time + 1u}
.control
save v(bit_valid) v(we) v(ce) v(cell_mid) v(xchannel.int_out) v(settled_we) v(settled_mid)
tran 10n $&startup_stop uic
wrdata startup_cell.txt v(we) v(ce) v(cell_mid) v(xchannel.int_out) v(bit_valid) v(settled_we) v(settled_mid)
meas tran first_valid when v(bit_valid)=0.9 rise=1
meas tran we_at find v(we) at=first_valid
meas tran mid_at find v(cell_mid) at=first_valid
meas tran settled_we_at find v(settled_we) at=first_valid
meas tran settled_mid_at find v(settled_mid) at=first_valid
let settled_v = settled_we_at - settled_mid_at
let dl_error_mv = (we_at - mid_at - settled_v)*1e3
echo "dl_error_mv = $&dl_error_mv"
echo "dl_settled_v = $&settled_v"
let first_valid_us = first_valid*1e6
echo "first_valid_us = $&first_valid_us"
.endc
.end
