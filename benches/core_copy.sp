Source against sink copy through the core's steering switches
* we and vdump are held by sources; the integrator converts with its input
* forced, so its feedback capacitor carries no DC current into we.
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vdump vdump 0 2.0
vwe we 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* LOGIC LEVELS
vgate_src gate_src 0 {dvdd}
vgate_src_b gate_src_b 0 0
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

.include $ROOT/circuits/core.sp
xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

.csparam dvdd_level={dvdd}
.control
op
let source_na = i(vwe)*1e9
set source_value = "$&source_na"
alter vgate_src dc=0
alter vgate_src_b dc=$&dvdd_level
alter vgate_snk dc=$&dvdd_level
alter vgate_snk_b dc=0
op
let sink_na = -i(vwe)*1e9
let source_na = $source_value
let mismatch_pct = 100*(source_na - sink_na)/600
echo "source_na = $&source_na"
echo "sink_na = $&sink_na"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
