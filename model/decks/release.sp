Model block run: integrator reset release through the core with the Randles cell
.include @HEADER@
.include @NETLIST@

vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vvdump vdump 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* RANDLES CELL
* ce is ideal; the faradaic source takes the cell's current to -400, 0 and +400 nA.
vce ce 0 1.0
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
ifaradaic we_src cell_mid -450n
vfaradaic we we_src 0
cw_out out 0 5f

* RESET
* held through the operating point, so the second step is closed, and
* released with a 0.2 ns edge through kit cells on dvdd, as in the channel
@RELEASE_TIMES@
vrst_raw rst_raw 0 pwl 0 {dvdd} {release} {dvdd} {release + 0.2n} 0
xdrv_int_rst rst_raw 0 0 dvdd dvdd int_rst sky130_fd_sc_hd__buf_2
xdrv_int_rst_b rst_raw 0 0 dvdd dvdd int_rst_b sky130_fd_sc_hd__inv_2
cw_int_rst int_rst 0 10f
cw_int_rst_b int_rst_b 0 10f

* LOGIC LEVELS
vgate_src gate_src 0 0
vgate_src_b gate_src_b 0 {dvdd}
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}

xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

.options reltol=1e-5
.csparam stop={stop}
.control
save v(out) v(we) v(cell_mid)
tran 1n $&stop 0 5n
wrdata release_neg.txt v(out) v(we) v(cell_mid)
alter ifaradaic dc=-50n
tran 1n $&stop 0 5n
wrdata release_zero.txt v(out) v(we) v(cell_mid)
alter ifaradaic dc=350n
tran 1n $&stop 0 5n
wrdata release_pos.txt v(out) v(we) v(cell_mid)
.endc
.end
