Model block run: input-referred noise of the analog blocks, copies dumped and gated
.include @HEADER@
.include @NETLIST@
.param gated=0 vdda_ac=0
@ANALOG_HELD@

* RANDLES CELL
* The cell's resistors are noiseless. The input source carries the 50 nA of
* the charge-transfer resistor, which keeps the integrator output in range.
rsolution ce cell_mid 5k noisy=0
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg noisy=0
rdc_path we out 100meg noisy=0
iinput 0 we dc 50n ac 1

.control
noise v(out) iinput dec 10 1 100k
setplot previous
wrdata noise_dumped.txt inoise_spectrum
alterparam gated=1
reset
noise v(out) iinput dec 10 1 100k
setplot previous
wrdata noise_gated.txt inoise_spectrum
.endc
.end
