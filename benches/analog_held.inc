* The including deck sets gated (0 dumps both copies, 1 puts both into we)
* and vdda_ac, and connects the electrode. vredox is noiseless, which leaves
* out the bench reference's noise.
vvdda vdda 0 dc {vdd} ac {vdda_ac}
vdvdd dvdd 0 {dvdd}
vredox vredox 0 1.0
iiref vdda iref 600n

* HELD LOGIC OUTPUTS
* strobe low, integrator converting
vgate_src gate_src 0 {gated*dvdd}
vgate_src_b gate_src_b 0 {(1-gated)*dvdd}
vgate_snk gate_snk 0 {gated*dvdd}
vgate_snk_b gate_snk_b 0 {(1-gated)*dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

* ANALOG CHANNEL
.include $ROOT/circuits/core.sp
xctrl_amp vdda 0 vredox ce ce ib_ctrl ctrl_amp
xbias vdda 0 vredox vwe vdump ib_ctrl ib_int ib_buf vwe vdump bias
xcore vdda dvdd 0 vwe vdump we out iref ib_int gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

