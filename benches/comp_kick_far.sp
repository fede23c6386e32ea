Comparator kickback onto the electrode with the integrator output 300 mV from we

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
iib vdda ib 1u

* vwe as the bias block's buffer leaves it
vvwe_src vwe_src 0 2.0
rvwe vwe_src vwe 25k
cvwe vwe 0 10f

* RANDLES CELL
* ce sits at vwe, so the 20 Mohm carries no current and int_out holds still.
vce ce 0 2.0
rsolution ce cell_mid 5k
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid 20meg

* INTEGRATOR CHARGE
* The reset ends at 1.5 us. 3.6 pC drawn from we then puts int_out 300 mV
* above it, and 7.5 pC pushed in later puts it 300 mV below. Part of each
* charge is lost to the reset's tail. Both pulses sit
* between strobes.
vrst rst 0 pwl 0 {vdd} 1.5u {vdd} 1.51u 0
icharge we 0 pwl 0 0 1.6u 0 1.61u 3.6u 2.6u 3.6u 2.61u 0 7.05u 0 7.06u -7.5u 8.05u -7.5u 8.06u 0

* STROBE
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

.option method=gear maxord=2 trtol=1

.control
save v(we) v(int_out) v(strobe_hv) v(comp)
tran 0.2n 12u 0 1n

* LARGEST EXCURSION FROM THE PERIOD MEAN
* Periods from 3.5 to 6.5 us hold int_out above we, from 8.5 to 11.5 us below.
let kick_above = 0
let kick_below = 0
let separation_above = 0
let separation_below = 0
let period = 0
while period lt 6
  let start = 3.5u + period*1u
  if period ge 3
    let start = 5.5u + period*1u
  end
  let stop = start + 1u
  meas tran we_mean avg v(we) from=$&start to=$&stop
  meas tran we_top max v(we) from=$&start to=$&stop
  meas tran we_bottom min v(we) from=$&start to=$&stop
  meas tran out_mean avg v(int_out) from=$&start to=$&stop
  let excursion = we_top - we_mean
  if we_mean - we_bottom gt excursion
    let excursion = we_mean - we_bottom
  end
  if period lt 3
    let separation_above = out_mean - we_mean
    if excursion gt kick_above
      let kick_above = excursion
    end
  else
    let separation_below = out_mean - we_mean
    if excursion gt kick_below
      let kick_below = excursion
    end
  end
  let period = period + 1
end
let we_kick_above_mv = 1000*kick_above
let we_kick_below_mv = 1000*kick_below
let we_kick_mv = we_kick_above_mv
if we_kick_below_mv gt we_kick_mv
  let we_kick_mv = we_kick_below_mv
end
let separation_above_mv = 1000*separation_above
let separation_below_mv = 1000*separation_below
echo "we_kick_above_mv = $&we_kick_above_mv"
echo "we_kick_below_mv = $&we_kick_below_mv"
echo "we_kick_mv = $&we_kick_mv"
echo "separation_above_mv = $&separation_above_mv"
echo "separation_below_mv = $&separation_below_mv"
wrdata comp_kick_far.txt v(we) v(int_out) v(strobe_hv) v(comp)
.endc
.end
