vwe amplifier loop gain

* SUPPLY AND REFERENCE
vsupply vdda 0 {vdd}
vreference redox_source 0 1.0
rreference redox_source vredox 100k

* BLOCK, VWE LOOP OPENED AT THE OUTPUT STAGE
xbias vdda 0 vredox vwe vdump ib_ctrl ib_int ib_buf we_drive vdump bias
vprobe we_drive vwe dc 0 ac 0
iprobe 0 we_drive dc 0 ac 0

* LOADS
xctrl_diode ib_ctrl ib_ctrl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xint_diode ib_int ib_int 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
cbuf_decoupling ib_buf 0 5p
cintegrator_ref vwe 0 0.2p
ccomparator_inn vwe 0 5f
csteered vdump 0 50f

.control
op
let vwe_v = v(vwe)
echo "vwe_v = $&vwe_v"

* Tian: voltage injection, then current injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 0.1 1g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 0.1 1g
let v1 = {$voltage_run}.v(we_drive)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(we_drive)
let i2 = i(vprobe)
let loop_gain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let loop_db = db(loop_gain)
let loop_deg = cph(loop_gain)*180/pi
meas ac unity_gain_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_deg at=unity_gain_hz
let phase_margin_deg = 180+phase_at_unity
let unity_gain_khz = unity_gain_hz/1e3

echo "unity_gain_khz = $&unity_gain_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
