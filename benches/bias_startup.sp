bias start-up from an unpowered supply

* SUPPLY AND REFERENCE
* Both ramp from zero in 1 us, starting at 1 us.
vsupply vdda 0 pwl(0 0 1u 0 2u {vdd})
vreference redox_source 0 pwl(0 0 1u 0 2u 1.0)
rreference redox_source vredox 100k

* BLOCK
xbias vdda 0 vredox vwe vdump ib_ctrl ib_int ib_buf vwe vdump bias

* LOADS
xctrl_diode ctrl_load ctrl_load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
vctrl_meter ctrl_load ib_ctrl 0
vint_meter ib_int int_load 0
xint_diode int_load int_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
cbuf_decoupling ib_buf 0 5p
cintegrator_ref vwe 0 0.2p
ccomparator_inn vwe 0 5f
csteered vdump 0 50f

.control
* uic starts every node at 0 V, the unpowered state
tran 5n 100u uic
meas tran ib_int_final avg i(vint_meter) from=90u to=100u
meas tran ib_ctrl_final avg i(vctrl_meter) from=90u to=100u
meas tran supply_final avg i(vsupply) from=90u to=100u

* last time outside 5% of the final current, from the end of the ramp
let outside = abs(i(vint_meter)-ib_int_final) gt 0.05*ib_int_final
let settled = vecmax(time*outside)
let start_us = max(settled-2u, 0)*1e6
let ib_int_ua = ib_int_final*1e6
let ib_ctrl_ua = ib_ctrl_final*1e6
let supply_ua = -supply_final*1e6
echo "start_us = $&start_us"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_ctrl_ua = $&ib_ctrl_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
