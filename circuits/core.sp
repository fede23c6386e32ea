.subckt core vdda dvdd vss vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp

* INTEGRATOR
xintegrator vdda vss vwe we out reset_hv ib integrator

* COMPARATOR
xcomparator vdda dvdd vss out we strobe_hv comp ib comparator

* GATED REFERENCE
xgated_ref vdda dvdd vss iref vdump we gate_src gate_src_b gate_snk gate_snk_b gated_ref

* CONTROL LEVEL SHIFTERS
* The reset shifter is wired inverted, so its power-up state holds the integrator in reset.
xls_strobe vdda dvdd vss strobe strobe_b strobe_hv strobe_hv_b level_shift
xls_reset vdda dvdd vss int_rst_b int_rst reset_hv_b reset_hv level_shift
.ends
