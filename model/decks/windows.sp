Model block run: charge of steered windows through the core, we held
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND HELD NODES
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vvdump vdump 0 2.0
vhold_we we 0 2.0
vhold_out out 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* WINDOWS
* A long window of each copy gives its edges apart, a one-clock window the
* range B case. The raw gates switch in 0.2 ns, as the logic's bridges do.
@WINDOW_TIMES@
vsrc_raw src_raw 0 pwl 0 0 {src_long} 0 {src_long + edge} {dvdd} {src_long + long} {dvdd} {src_long + long + edge} 0
+ {src_short} 0 {src_short + edge} {dvdd} {src_short + clock} {dvdd} {src_short + clock + edge} 0
vsnk_raw snk_raw 0 pwl 0 0 {snk_long} 0 {snk_long + edge} {dvdd} {snk_long + long} {dvdd} {snk_long + long + edge} 0
+ {snk_short} 0 {snk_short + edge} {dvdd} {snk_short + clock} {dvdd} {snk_short + clock + edge} 0

* GATE DRIVERS
* kit cells on dvdd, as in the channel
xdrv_gate_src src_raw 0 0 dvdd dvdd gate_src sky130_fd_sc_hd__buf_2
xdrv_gate_src_b src_raw 0 0 dvdd dvdd gate_src_b sky130_fd_sc_hd__inv_2
xdrv_gate_snk snk_raw 0 0 dvdd dvdd gate_snk sky130_fd_sc_hd__buf_2
xdrv_gate_snk_b snk_raw 0 0 dvdd dvdd gate_snk_b sky130_fd_sc_hd__inv_2
cw_gate_src gate_src 0 10f
cw_gate_src_b gate_src_b 0 10f
cw_gate_snk gate_snk 0 10f
cw_gate_snk_b gate_snk_b 0 10f

vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

.options reltol=1e-5
.csparam stop={stop}
.control
save i(vhold_we)
tran 0.1n $&stop 0 2n
wrdata windows_full.txt i(vhold_we)
alter iiref dc=300n
tran 0.1n $&stop 0 2n
wrdata windows_half.txt i(vhold_we)
.endc
.end
