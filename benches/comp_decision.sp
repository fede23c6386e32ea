Comparator decision on 0.2 mV of either sign

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
iib vdda ib 1u
xbias ib ib 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* INPUTS
* inn sits at the electrode potential. inp steps halfway between strobes and
* gives the signs + + - - + - + -, so every decision follows one of each sign.
vinn inn 0 2.0
vinp inp 0 pwl 0 2.0002 2.5u 2.0002 2.501u 1.9998 4.5u 1.9998 4.501u 2.0002 5.5u 2.0002
+ 5.501u 1.9998 6.5u 1.9998 6.501u 2.0002 7.5u 2.0002 7.501u 1.9998

* STROBE
vstrobe strobe 0 pulse(0 {dvdd} 1u 1n 1n 30.25n 1u)
vstrobe_b strobe_b 0 pulse({dvdd} 0 1u 1n 1n 30.25n 1u)
xls_strobe vdda dvdd 0 strobe strobe_b strobe_hv strobe_hv_b level_shift

* COMPARATOR
xcomparator vdda dvdd 0 inp inn strobe_hv comp ib comparator
xbuf_comp comp 0 0 dvdd dvdd comp_buf sky130_fd_sc_hd__buf_2
cw_strobe_hv strobe_hv 0 5f
cw_comp comp 0 10f

* Trapezoidal integration, or the default truncation tolerance, lets the
* latch resolve a small input with either sign.
.option method=gear maxord=2 trtol=1

.control
save v(strobe) v(comp) v(dvdd)
tran 0.5n 8.6u 0 2n
meas tran logic_high find v(dvdd) at=1u
let half = logic_high/2

* DECISIONS AND DELAY
* The delay runs from the strobe's logic-level edge to comp crossing half of
* dvdd. A decision equal to the last one has no edge, so its delay is not read.
let expected = 0*vector(8)
let expected[0] = 1
let expected[1] = 1
let expected[4] = 1
let expected[6] = 1
let errors = 0
let delay_ns = 0
let last = 1
let count = 1
while count le 8
  let read = count*1u + 0.4u
  meas tran comp_read find v(comp) at=$&read
  let decision = comp_read gt half
  if decision ne expected[count - 1]
    let errors = errors + 1
  end
  if decision ne last
    let edge = count*1u - 10n
    let window = count*1u + 0.2u
    meas tran strobe_edge when v(strobe)=$&half rise=1 from=$&edge to=$&window
    if decision
      meas tran comp_edge when v(comp)=$&half rise=1 from=$&edge to=$&window
    else
      meas tran comp_edge when v(comp)=$&half fall=1 from=$&edge to=$&window
    end
    let delay = 1e9*(comp_edge - strobe_edge)
    if delay gt delay_ns
      let delay_ns = delay
    end
  end
  let last = decision
  let count = count + 1
end
let correct = errors eq 0
echo "correct = $&correct"
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
wrdata decision.txt v(strobe) v(comp)
.endc
.end
