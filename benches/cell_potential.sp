Cell potential against vredox, integrator in reset, Randles cell
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vredox vredox 0 1.0
iiref vdda iref 600n

* HELD LOGIC OUTPUTS
* both copies on the dump, strobe low, integrator in reset
vgate_src gate_src 0 0
vgate_src_b gate_src_b 0 {dvdd}
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 {dvdd}
vint_rst_b int_rst_b 0 0

* ANALOG CHANNEL
* The control amplifier is a follower, so its output ce is also re.
.include $ROOT/circuits/core.sp
xctrl_amp vdda 0 vredox ce ce ib_ctrl ctrl_amp
xbias vdda 0 vredox vwe vdump ib_ctrl ib_int ib_buf vwe vdump bias
xcore vdda dvdd 0 vwe vdump we out iref ib_int gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core
xc_ib_buf ib_buf 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg

.control
op
let error_mv = 1000*(v(we) - v(ce) - v(vredox))
let vwe_error_mv = 1000*(v(vwe) - 2*v(vredox))
let we_error_mv = 1000*(v(we) - v(vwe))
let ce_error_mv = 1000*(v(ce) - v(vredox))
let cell_current_na = 1e9*(v(ce) - v(cell_mid))/5k
echo "vwe_error_mv = $&vwe_error_mv"
echo "we_error_mv = $&we_error_mv"
echo "ce_error_mv = $&ce_error_mv"
echo "cell_current_na = $&cell_current_na"
echo "error_mv = $&error_mv"
.endc
.end
