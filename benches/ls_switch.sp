Level shifter switching from kit drivers on dvdd
* A kit buffer and inverter drive the shifter's inputs as in the channel, and
* the outputs carry a steering switch gate each.
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vin in_src 0 pulse 0 {dvdd} 100n 1n 1n 200n 400n 3
rin in_src in_raw 50
xbuf in_raw 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2
xinv in_raw 0 0 dvdd dvdd in_b sky130_fd_sc_hd__inv_2
xshift vdda dvdd 0 in in_b out out_b level_shift
xload_out dump_node out src_node vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_out_b we_node out_b src_node vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
vsrc src_node 0 2.0
vdump dump_node 0 2.0
vwe we_node 0 2.0
.nodeset v(out)=0 v(out_b)={vdd}

.csparam half_dvdd={dvdd/2}
.csparam half_vdda={vdd/2}
.control
tran 0.05n 900n
* The steering pair follows whichever gate is lower, so the copy moves where
* out and out_b cross. The slow rising output alone says little.
meas tran in_rise when v(in_raw)=$&half_dvdd rise=2
meas tran in_fall when v(in_raw)=$&half_dvdd fall=2
meas tran cross_rise when v(out)=v(out_b) cross=3
meas tran cross_fall when v(out)=v(out_b) cross=4
meas tran out_high min v(out) from=550n to=690n
meas tran out_low max v(out) from=350n to=490n
let steer_rise_ns = (cross_rise - in_rise)*1e9
let steer_fall_ns = (cross_fall - in_fall)*1e9
let steer_ns = max(steer_rise_ns, steer_fall_ns)
let window_error_ns = steer_fall_ns - steer_rise_ns
let swing_v = out_high - out_low
echo "steer_ns = $&steer_ns"
echo "window_error_ns = $&window_error_ns"
echo "swing_v = $&swing_v"
.endc
.end
