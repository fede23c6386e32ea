Channel power while converting, range A, +250 nA
.param range_level=0 alt_level=0 clock_pulses=20000
.include $ROOT/benches/channel_setup.inc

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
let logic_uw = -dvdd_current*dvdd_level*1e6
echo "converting = $&converting"
echo "analog_uw = $&analog_uw"
echo "logic_uw = $&logic_uw"
echo "note: logic_uw is the kit drivers on dvdd; the RTL runs in Icarus and draws nothing here"
.endc
.end
