vdump follower loop gain and load step

* SUPPLY AND REFERENCE
vsupply vdda 0 {vdd}
vreference redox_source 0 1.0
rreference redox_source vredox 100k

* BLOCK, DUMP LOOP OPENED AT THE FOLLOWER INPUT
xbias vdda 0 vredox vwe vdump ib_ctrl ib_int ib_buf vwe dump_sense bias
vprobe vdump dump_sense dc 0 ac 0
iprobe 0 vdump dc 0 ac 0

* STEERED COPIES
* The switch resistance and the copies' drain capacitance sit between the current sources and vdump.
rswitch steered vdump 50k
csteered steered 0 50f
isteady steered 0 dc 0
istep 0 steered dc 0 pulse(0 600n 5u 1n 1n 15u 100u)

* LOADS
xctrl_diode ib_ctrl ib_ctrl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xint_diode ib_int ib_int 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
cbuf_decoupling ib_buf 0 5p
cintegrator_ref vwe 0 0.2p
ccomparator_inn vwe 0 5f

.control
* mean dump current out of vdump: none, sink copy, source copy
foreach load 0 6e-7 -6e-7
  alter isteady dc=$load
  alter vprobe acmag=0
  alter iprobe acmag=0
  op
  let vdump_offset_mv = (v(vdump)-v(vwe))*1e3
  echo "vdump_offset_mv = $&vdump_offset_mv"

  alter vprobe acmag=1
  ac dec 50 0.1 1g
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 50 0.1 1g
  let v1 = {$voltage_run}.v(vdump)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v(vdump)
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
end

* 600 nA step into vdump at 5 us, removed at 20 us
alter isteady dc=0
tran 2n 35u
meas tran settled find v(vdump) at=4.9u
meas tran highest max v(vdump) from=4.9u to=35u
meas tran lowest min v(vdump) from=4.9u to=35u
let step_mv = 1e3*max(highest-settled, settled-lowest)
echo "step_mv = $&step_mv"
.endc
.end
