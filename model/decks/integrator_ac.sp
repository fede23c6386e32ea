Model block run: integrator amplifier and feedback capacitor through the core, converting
.include @HEADER@
.include @NETLIST@

vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvwe vwe 0 2.0
vvdump vdump 0 2.0
iiref vdda iref 600n
iib vdda ib 1u

* RANDLES CELL
* ce is ideal. The DC source carries the charge-transfer resistor's current
* and the 100 Mohm path gives the open integrator an operating point.
vce ce 0 1.0
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg
rdc_path we out 100meg
idc 0 we dc {1/20.005meg}
iinput 0 we dc 0 ac 1
cw_out out 0 5f

* LOGIC LEVELS
* copies dumped, strobe low, integrator converting
vgate_src gate_src 0 0
vgate_src_b gate_src_b 0 {dvdd}
vgate_snk gate_snk 0 0
vgate_snk_b gate_snk_b 0 {dvdd}
vstrobe strobe 0 0
vstrobe_b strobe_b 0 {dvdd}
vint_rst int_rst 0 0
vint_rst_b int_rst_b 0 {dvdd}

xcore vdda dvdd 0 vwe vdump we out iref ib gate_src gate_src_b gate_snk gate_snk_b
+ strobe strobe_b int_rst int_rst_b comp core

.control
ac dec 10 1 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let we_re = real(v(we))
let we_im = imag(v(we))
wrdata integrator_ac.txt out_re out_im we_re we_im
.endc
.end
