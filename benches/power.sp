Channel power while converting, range A, +250 nA
.param range_level=0 alt_level=0 clock_pulses=20000
* The logic here is the routed netlist on the kit's cell models, which writes
* its activity to conv_ctrl.vcd in the run's folder for the post-script.
.include $ROOT/build/channel_gate_setup.inc

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
ifaradaic we cell_mid 200n

.csparam vdda_level={vdd}
.csparam dvdd_level={dvdd}
.csparam average_from={first_valid_time + 2*loop_period}
.csparam power_stop={first_valid_time + 32*loop_period}
.control
save v(bit_valid) i(vvdda) i(vdvdd)
tran 10n $&power_stop
meas tran first_valid when v(bit_valid)=0.9 rise=1
meas tran vdda_current avg i(vvdda) from=$&average_from to=$&power_stop
meas tran dvdd_current avg i(vdvdd) from=$&average_from to=$&power_stop
let converting = first_valid lt average_from
let analog_uw = -vdda_current*vdda_level*1e6
let dvdd_uw = -dvdd_current*dvdd_level*1e6
echo "converting = $&converting"
echo "analog_uw = $&analog_uw"
echo "dvdd_uw = $&dvdd_uw"
echo "note: dvdd_uw is the kit drivers at the logic boundary; the netlist in Icarus draws nothing here"
echo "$&average_from $&power_stop" > power_window.txt
.endc
.end
