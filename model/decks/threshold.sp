Model block run: comparator threshold through the core, int_out - we walked by its own decisions
.include @HEADER@
.include @NETLIST@

vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vvdump vdump 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* COMPARATOR INPUT
* we is held and int_out is forced to we + ctl. Each decision steers ctl
* down (comp high) or up until the next strobe, 0.4 mV a strobe for the
* first twelve strobes and 0.1 mV after, so ctl dithers about the threshold.
vhold_we we 0 2.0
eout out we ctl 0 1
cctl ctl 0 1p
vrate rate 0 pwl 0 400 {coarse_end} 400 {coarse_end + 0.1u} 100
bctl ctl 0 i = v(rate)*1e-12*tanh(20*(v(comp)/{dvdd} - 0.5))
.ic v(ctl)=0

* STROBE
* one clock period high in each microsecond, through kit cells on dvdd
@STROBE_TIMES@
vstrobe_raw strobe_raw 0 pulse 0 {dvdd} 1u 0.2n 0.2n 30.85n 1u
xdrv_strobe strobe_raw 0 0 dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xdrv_strobe_b strobe_raw 0 0 dvdd dvdd strobe_b sky130_fd_sc_hd__inv_2
cw_strobe strobe 0 10f
cw_strobe_b strobe_b 0 10f
xbuf_comp comp 0 0 dvdd dvdd comp_buf sky130_fd_sc_hd__buf_2
cw_comp comp 0 10f
cw_comp_buf comp_buf 0 5f

* LOGIC LEVELS
vgate_src gate_src 0 0
vgate_src_b gate_src_b 0 {dvdd}
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

* Gear with trtol=1, as in comp_threshold, so that the latch resolves a
* small input with its true sign.
.option method=gear maxord=2 trtol=1
.csparam stop={stop}
.control
save v(ctl) v(comp)
tran 0.5n $&stop 0 2n
wrdata threshold.txt v(ctl) v(comp)
.endc
.end
