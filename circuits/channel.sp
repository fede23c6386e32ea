.subckt channel vdda dvdd vss we re ce vredox iref clk rst_n range_b alt_test bit_out bit_valid overload

* ANALOG
xctrl_amp vdda vss vredox re ce ib_ctrl ctrl_amp
xbias vdda vss vredox vwe vdump ib_ctrl ib_int ib_buf vwe vdump bias
xcore vdda dvdd vss vwe vdump we int_out iref ib_int gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

* COMPARATOR TO LOGIC
xbuf_comp comp vss vss dvdd dvdd comp_buf sky130_fd_sc_hd__buf_2

* CONVERSION CONTROL
* The RTL runs in Icarus through d_cosim. Bridges switch at mid-rail with 0.1 ns of delay.
* The input pins enter the bridges directly; their loads stand for the logic's inputs.
* A bridge sees its input only at the simulator's time points, so a clock
* edge is seen at the first point after it. The benches put a point just
* after each clock edge on which the logic's outputs change
* (benches/channel_setup.inc); the other edges only advance the count.
aadc_in [clk rst_n range_b alt_test comp_buf] [dclk drst_n drange_b dalt_test dcomp] adc_logic
adut [dclk drst_n drange_b dalt_test dcomp] [dgate_src dgate_snk dstrobe dint_rst dbit_out dbit_valid doverload] conv_ctrl_rtl
adac_out [dgate_src dgate_snk dstrobe dbit_out dbit_valid doverload]
+ [gate_src_raw gate_snk_raw strobe_raw bit_out bit_valid overload] dac_logic
adac_reset [dint_rst] [int_rst_raw] dac_reset
.model adc_logic adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n
* An unknown output reads as dumped copies and a held reset, so the operating
* point is taken with the integrator in reset.
.model dac_logic dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=0.2n t_fall=0.2n
.model dac_reset dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=0.2n t_fall=0.2n
.model conv_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/conv_ctrl_cosim.vvp"]

* CONTROL DRIVERS
* true from a buffer, complement from an inverter, both kit cells on dvdd
xdrv_gate_src gate_src_raw vss vss dvdd dvdd gate_src sky130_fd_sc_hd__buf_2
xdrv_gate_src_b gate_src_raw vss vss dvdd dvdd gate_src_b sky130_fd_sc_hd__inv_2
xdrv_gate_snk gate_snk_raw vss vss dvdd dvdd gate_snk sky130_fd_sc_hd__buf_2
xdrv_gate_snk_b gate_snk_raw vss vss dvdd dvdd gate_snk_b sky130_fd_sc_hd__inv_2
xdrv_strobe strobe_raw vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xdrv_strobe_b strobe_raw vss vss dvdd dvdd strobe_b sky130_fd_sc_hd__inv_2
xdrv_int_rst int_rst_raw vss vss dvdd dvdd int_rst sky130_fd_sc_hd__buf_2
xdrv_int_rst_b int_rst_raw vss vss dvdd dvdd int_rst_b sky130_fd_sc_hd__inv_2

* WIRE LOADS
* The clock pin has no lumped load. Behind a 50 ohm source it would be a 1 ps
* pole that moves no figure but doubles the time points of a loop run.
cw_rst_n rst_n vss 10f
cw_range_b range_b vss 10f
cw_alt_test alt_test vss 10f
cw_gate_src gate_src vss 10f
cw_gate_src_b gate_src_b vss 10f
cw_gate_snk gate_snk vss 10f
cw_gate_snk_b gate_snk_b vss 10f
cw_strobe strobe vss 10f
cw_strobe_b strobe_b vss 10f
cw_int_rst int_rst vss 10f
cw_int_rst_b int_rst_b vss 10f
cw_comp comp vss 10f
cw_int_out int_out vss 5f
cw_ib_ctrl ib_ctrl vss 10f
cw_ib_int ib_int vss 10f
cw_vwe vwe vss 10f
cw_vdump vdump vss 10f
.ends
