Comparator threshold against the integrator's reset level

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
iib vdda ib 1u
vvwe_src vwe_src 0 2.0
rvwe vwe_src vwe 25k
cvwe vwe 0 10f

* ELECTRODE
* the double layer alone, as in the zero-input test
cdouble_layer we 0 500p

* RESET
* released at 3 us with a real edge
vrst rst 0 pwl 0 {vdd} 3u {vdd} 3.005u 0

* RAMP CURRENT
* 100 Mohm from a stepped source. After the release, 14 nA for 5 us takes
* int_out - we to about -5 mV. Then 3 nA out of we and back into it sweep it
* up to about +6 mV and down to -5 mV at 0.3 mV/us, 0.3 mV a strobe. The
* integrator with the double layer on its input lags each step by a few us.
vfeed feed 0 pwl 0 2.0 3.5u 2.0 3.501u 3.4 8.5u 3.4 8.501u 1.7 58.5u 1.7 58.501u 2.3 108.5u 2.3
rfeed feed we 100meg

* STROBE
* high for one 31.25 ns clock period of each 1 us, taken to vdda levels by
* the core's level shifter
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

* The strobe's corners set the steps through each decision. Between strobes
* int_out - we moves 6 uV in a 20 ns step, and a 2 ns cap on the step
* moved the threshold of one mismatch sample at tt by 6 uV and took 2.4
* times as long.
.control
save v(we) v(int_out) v(comp) v(dvdd)
tran 0.5n 109u 0 20n

* RESET LEVEL
meas tran reset_out avg v(int_out) from=2u to=2.9u
meas tran reset_we avg v(we) from=2u to=2.9u
let reset_level = reset_out - reset_we
meas tran logic_high find v(dvdd) at=1u
let logic_threshold = logic_high/2

* CROSSINGS
* int_out - we is read 5 ns before each strobe and the decision 0.5 us after
* it. Each threshold is the midpoint between the last two strobes that
* disagree in its sweep, the upward one from 10 to 58 us and the downward one
* from 60 to 108 us.
let up_found = 0
let down_found = 0
let last_level = 0
let last_decision = 0
let count = 10
while count le 108
  let before = count*1u - 5n
  let after = count*1u + 0.5u
  meas tran out_before find v(int_out) at=$&before
  meas tran we_before find v(we) at=$&before
  meas tran comp_after find v(comp) at=$&after
  let level = out_before - we_before
  let decision = comp_after gt logic_threshold
  if count gt 10
    if count le 58
      if decision gt last_decision
        let up_crossing = (level + last_level)/2
        let up_found = 1
      end
    end
    if count gt 60
      if decision lt last_decision
        let down_crossing = (level + last_level)/2
        let down_found = 1
      end
    end
  end
  let last_level = level
  let last_decision = decision
  let count = count + 1
end

if up_found and down_found
  let threshold_mv = 1000*((up_crossing + down_crossing)/2 - reset_level)
  let hysteresis_mv = 1000*(up_crossing - down_crossing)
  let reset_level_mv = 1000*reset_level
  echo "threshold_mv = $&threshold_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "reset_level_mv = $&reset_level_mv"
else
  echo "no crossing in one of the sweeps"
end
wrdata threshold.txt v(int_out) v(we) v(comp)
.endc
.end
