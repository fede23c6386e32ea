Model block run: copy currents and leakage at we through the core
.include @HEADER@
.include @NETLIST@

* SUPPLIES AND HELD NODES
* we and int_out are both held at vwe, so the feedback capacitor carries no
* current and the off reset switch sees no drain voltage.
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vvdump vdump 0 2.0
vhold_we we 0 2.0
vhold_out out 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* LOGIC LEVELS
vgate_src gate_src 0 0
vgate_src_b gate_src_b 0 {dvdd}
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

.csparam dvdd_level={dvdd}
.control
op
let dumped_a = i(vhold_we)
print dumped_a
alter vgate_src dc=$&dvdd_level
alter vgate_src_b dc=0
op
let source_a = i(vhold_we)
print source_a
alter vgate_src dc=0
alter vgate_src_b dc=$&dvdd_level
alter vgate_snk dc=$&dvdd_level
alter vgate_snk_b dc=0
op
let sink_a = i(vhold_we)
print sink_a
.endc
.end
