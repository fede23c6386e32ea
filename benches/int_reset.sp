Integrator reset with charge on the feedback capacitor and the Randles cell
.param charge_start=5u reset_start=20u reset_end=84u
.csparam reset_start={reset_start}
.csparam reset_end={reset_end}

* TEST CASE
* A current out of we charges the feedback capacitor while converting, steps
* to its hold value 1 us before the reset and keeps flowing through it.
.subckt reset_case vdda rst ce we ref out params: charge=0 hold=0
ibias vdda ib 1u
vsource ref_source 0 2.0
rref ref_source ref 25k
cref ref 0 10f
xdut vdda 0 ref we out rst ib integrator
cload out 0 50f
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
iinput we 0 pwl(0 0 {charge_start} 0 {charge_start+50n} {charge} {reset_start-1u} {charge} {reset_start-1u+50n} {hold})
.ends

* SUPPLIES
vdda vdda 0 {vdd}
vce ce 0 1.0
vrst rst 0 pwl(0 {vdd} {charge_start} {vdd} {charge_start+5n} 0 {reset_start} 0 {reset_start+5n} {vdd} {reset_end} {vdd} {reset_end+5n} 0)

* CASES
* The cell itself draws 50 nA out of we. The idle cases charge the capacitor
* to about +0.6 V and -0.45 V and leave only that 50 nA in the reset. The
* flowing cases carry +500 nA and -500 nA through it.
xpos_idle vdda rst ce we_pos_idle ref_pos_idle out_pos_idle reset_case charge=410n hold=0
xneg_idle vdda rst ce we_neg_idle ref_neg_idle out_neg_idle reset_case charge=-400n hold=0
xpos_flow vdda rst ce we_pos_flow ref_pos_flow out_pos_flow reset_case charge=410n hold=450n
xneg_flow vdda rst ce we_neg_flow ref_neg_flow out_neg_flow reset_case charge=-400n hold=-550n

* FEEDBACK CAPACITOR PROBE
* Same kit device and size as the integrator's, read from its current under a
* 10 kV/s ramp, to turn the residue into charge.
vprobe probe 0 pwl(0 0 90u 0.9)
xcf_probe probe 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.control
save v(we_pos_idle) v(ref_pos_idle) v(out_pos_idle) v(we_neg_idle) v(ref_neg_idle) v(out_neg_idle)
+ v(we_pos_flow) v(ref_pos_flow) v(out_pos_flow) v(we_neg_flow) v(ref_neg_flow) v(out_neg_flow) i(vprobe)
tran 5n 90u 0 5n
let error_pos_idle = 1000*(v(we_pos_idle) - v(ref_pos_idle))
let error_neg_idle = 1000*(v(we_neg_idle) - v(ref_neg_idle))
let error_pos_flow = 1000*(v(we_pos_flow) - v(ref_pos_flow))
let error_neg_flow = 1000*(v(we_neg_flow) - v(ref_neg_flow))
let held_pos_idle = 1000*(v(out_pos_idle) - v(we_pos_idle))
let held_neg_idle = 1000*(v(out_neg_idle) - v(we_neg_idle))
let held_pos_flow = 1000*(v(out_pos_flow) - v(we_pos_flow))
let held_neg_flow = 1000*(v(out_neg_flow) - v(we_neg_flow))
wrdata int_reset.dat error_pos_idle error_neg_idle error_pos_flow error_neg_flow held_pos_idle held_neg_idle held_pos_flow held_neg_flow

* CHARGE WHEN RST RISES
let before_reset = reset_start - 10n
meas tran charge_pos_idle find held_pos_idle at=before_reset
meas tran charge_neg_idle find held_neg_idle at=before_reset
echo "charge_mv = $&charge_pos_idle"
echo "charge_mv = $&charge_neg_idle"

* WE THROUGH THE RESET
* from the rising edge of rst to 2 us after the reset opens
let window_end = reset_end + 2u
meas tran low_pos_idle min error_pos_idle from=reset_start to=window_end
meas tran high_pos_idle max error_pos_idle from=reset_start to=window_end
meas tran low_neg_idle min error_neg_idle from=reset_start to=window_end
meas tran high_neg_idle max error_neg_idle from=reset_start to=window_end
meas tran low_pos_flow min error_pos_flow from=reset_start to=window_end
meas tran high_pos_flow max error_pos_flow from=reset_start to=window_end
meas tran low_neg_flow min error_neg_flow from=reset_start to=window_end
meas tran high_neg_flow max error_neg_flow from=reset_start to=window_end
let deviation_pos_idle = max(abs(low_pos_idle), abs(high_pos_idle))
let deviation_neg_idle = max(abs(low_neg_idle), abs(high_neg_idle))
let deviation_pos_flow = max(abs(low_pos_flow), abs(high_pos_flow))
let deviation_neg_flow = max(abs(low_neg_flow), abs(high_neg_flow))
echo "we_deviation_mv = $&deviation_pos_idle"
echo "we_deviation_mv = $&deviation_neg_idle"
echo "we_deviation_mv = $&deviation_pos_flow"
echo "we_deviation_mv = $&deviation_neg_flow"

* RESIDUE AT 500 NA
let before_release = reset_end - 100n
meas tran residue_pos find held_pos_flow at=before_release
meas tran residue_neg find held_neg_flow at=before_release
meas tran probe_current avg i(vprobe) from=10u to=80u
let feedback_pf = -probe_current/1e4*1e12
let residue_pos_fc = residue_pos*feedback_pf
let residue_neg_fc = residue_neg*feedback_pf
echo "feedback_pf = $&feedback_pf"
echo "residue_mv = $&residue_pos"
echo "residue_mv = $&residue_neg"
echo "residue_fc = $&residue_pos_fc"
echo "residue_fc = $&residue_neg_fc"
.endc
.end
