Integrator reset release with the Randles cell
.param release=1u stop=3u
.csparam release={release}
.csparam stop={stop}
.csparam gate_level={vdd - 0.5}
.csparam rst_level={dvdd/2}

* TEST CASE
* The reset is held from the operating point, in its second step, with the
* cell current flowing through it. rst reaches the integrator as in the core,
* from kit cells on dvdd through the reset level shifter. The integrator
* itself stays at the top level, so that its inner nets can be probed.
.subckt release_case vdda dvdd rst_raw ce we ref out reset_hv ib params: cell_current=0
ibias vdda ib 1u
vsource ref_source 0 2.0
rref ref_source ref 25k
cref ref 0 10f
xdrive_rst rst_raw 0 0 dvdd dvdd int_rst sky130_fd_sc_hd__buf_2
xdrive_rst_b rst_raw 0 0 dvdd dvdd int_rst_b sky130_fd_sc_hd__inv_2
xls_reset vdda dvdd 0 int_rst_b int_rst reset_hv_b reset_hv level_shift
cw_int_rst int_rst 0 10f
cw_int_rst_b int_rst_b 0 10f
cw_reset_hv reset_hv 0 5f
cw_we we 0 20f
cw_out out 0 10f
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
ifaradaic we cell_mid {cell_current}
.ends

* SUPPLIES
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vce ce 0 1.0
vrst rst 0 pwl(0 {dvdd} {release} {dvdd} {release+0.2n} 0)

* CASES
* The cell's own 50 nA alone, then +400 nA and -400 nA in all.
xidle vdda dvdd rst ce we_idle ref_idle out_idle rst_idle ib_idle release_case cell_current=0
xdut_idle vdda 0 ref_idle we_idle out_idle rst_idle ib_idle integrator
xpos vdda dvdd rst ce we_pos ref_pos out_pos rst_pos ib_pos release_case cell_current=350n
xdut_pos vdda 0 ref_pos we_pos out_pos rst_pos ib_pos integrator
xneg vdda dvdd rst ce we_neg ref_neg out_neg rst_neg ib_neg release_case cell_current=-450n
xdut_neg vdda 0 ref_neg we_neg out_neg rst_neg ib_neg integrator

.control
save v(we_idle) v(we_pos) v(we_neg) v(out_idle) v(out_pos) v(out_neg)
+ v(xdut_idle.xcore.gate_b) v(xdut_pos.xcore.gate_b) v(xdut_neg.xcore.gate_b) v(rst)
tran 0.5n $&stop 0 0.5n
wrdata int_release.dat v(we_idle) v(we_pos) v(we_neg) v(out_idle) v(out_pos) v(out_neg)
+ v(xdut_idle.xcore.gate_b) v(xdut_pos.xcore.gate_b) v(xdut_neg.xcore.gate_b)

* LARGEST EXCURSION OF WE
* from its own mean over the microsecond after the release
let window_end = release + 1u
foreach case idle pos neg
  meas tran we_mean avg v(we_$case) from=$&release to=$&window_end
  meas tran we_top max v(we_$case) from=$&release to=$&window_end
  meas tran we_bottom min v(we_$case) from=$&release to=$&window_end
  let kick = 1000*max(we_top - we_mean, we_mean - we_bottom)
  echo "we_kick_mv = $&kick"
end

* GATE RELEASE
* from the rst edge at the driver to gate_b within 0.5 V of vdda
meas tran gate_off_idle trig v(rst) val=$&rst_level fall=1 targ v(xdut_idle.xcore.gate_b) val=$&gate_level rise=1
meas tran gate_off_pos trig v(rst) val=$&rst_level fall=1 targ v(xdut_pos.xcore.gate_b) val=$&gate_level rise=1
meas tran gate_off_neg trig v(rst) val=$&rst_level fall=1 targ v(xdut_neg.xcore.gate_b) val=$&gate_level rise=1
foreach case idle pos neg
  let gate_off_ns = 1e9*gate_off_$case
  echo "gate_off_ns = $&gate_off_ns"
end
.endc
.end
