Comparator kickback onto the electrode with the integrator in reset

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vce ce 0 1.0
vrst rst 0 {vdd}
iib vdda ib 1u

* vwe as the bias block's buffer leaves it
vvwe_src vwe_src 0 2.0
rvwe vwe_src vwe 25k
cvwe vwe 0 10f

* RANDLES CELL
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg

* STROBE
* high for one 31.25 ns clock period of each 1 us loop period, at logic
* levels, and taken to vdda levels by the core's level shifter
vstrobe strobe 0 pulse(0 {dvdd} 1u 1n 1n 30.25n 1u)
vstrobe_b strobe_b 0 pulse({dvdd} 0 1u 1n 1n 30.25n 1u)
xls_strobe vdda dvdd 0 strobe strobe_b strobe_hv strobe_hv_b level_shift

* INTEGRATOR AND COMPARATOR
xintegrator vdda 0 vwe we int_out rst ib integrator
xcomparator vdda dvdd 0 int_out we strobe_hv comp ib comparator
xbuf_comp comp 0 0 dvdd dvdd comp_buf sky130_fd_sc_hd__buf_2
cw_we we 0 20f
cw_int_out int_out 0 10f
cw_strobe_hv strobe_hv 0 5f
cw_comp comp 0 10f

* Trapezoidal integration, or the default truncation tolerance, lets the
* latch resolve a small input with either sign.
.option method=gear maxord=2 trtol=1

.control
save v(we) v(vwe) v(int_out) v(strobe_hv) v(comp)
tran 0.2n 8u 0 1n

* LARGEST EXCURSION FROM THE PERIOD MEAN
* Periods 4 to 7 start 0.5 us before a strobe, after the start-up has died away.
let we_kick = 0
let vwe_kick = 0
let int_out_kick = 0
let period = 0
while period lt 4
  let start = 3.5u + period*1u
  let stop = start + 1u
  meas tran we_mean avg v(we) from=$&start to=$&stop
  meas tran we_top max v(we) from=$&start to=$&stop
  meas tran we_bottom min v(we) from=$&start to=$&stop
  meas tran vwe_mean avg v(vwe) from=$&start to=$&stop
  meas tran vwe_top max v(vwe) from=$&start to=$&stop
  meas tran vwe_bottom min v(vwe) from=$&start to=$&stop
  meas tran out_mean avg v(int_out) from=$&start to=$&stop
  meas tran out_top max v(int_out) from=$&start to=$&stop
  meas tran out_bottom min v(int_out) from=$&start to=$&stop
  if we_top - we_mean gt we_kick
    let we_kick = we_top - we_mean
  end
  if we_mean - we_bottom gt we_kick
    let we_kick = we_mean - we_bottom
  end
  if vwe_top - vwe_mean gt vwe_kick
    let vwe_kick = vwe_top - vwe_mean
  end
  if vwe_mean - vwe_bottom gt vwe_kick
    let vwe_kick = vwe_mean - vwe_bottom
  end
  if out_top - out_mean gt int_out_kick
    let int_out_kick = out_top - out_mean
  end
  if out_mean - out_bottom gt int_out_kick
    let int_out_kick = out_mean - out_bottom
  end
  let period = period + 1
end
let we_kick_mv = 1000*we_kick
let vwe_kick_mv = 1000*vwe_kick
let int_out_kick_mv = 1000*int_out_kick
echo "we_kick_mv = $&we_kick_mv"
echo "vwe_kick_mv = $&vwe_kick_mv"
echo "int_out_kick_mv = $&int_out_kick_mv"
wrdata comp_kick.txt v(we) v(vwe) v(int_out) v(strobe_hv) v(comp)
.endc
.end
