Input-referred noise, range B, 1 to 100 Hz, Randles cell returned to ce, estimate from .noise
* The reset switch is open and a noiseless DC path stands across the feedback
* capacitor. With cell=0 the double layer returns to ground as in noise_b.
.param gated=0 vdda_ac=0 cell=1
.include $ROOT/benches/analog_held.inc

* RANDLES CELL
* The cell's own resistors are noiseless, so the figure holds the channel's
* noise alone. The input source carries the 50 nA that the charge-transfer
* resistor draws at 1 V, which keeps the integrator output in range.
rsolution ce cell_mid {cell ? 5e3 : 1e12} noisy=0
rreturn cell_mid 0 {cell ? 1e12 : 1e-3} noisy=0
cdouble_layer we cell_mid 500p
rcharge_transfer we cell_mid {cell ? 20e6 : 1e12} noisy=0
rdc_path we out 100meg noisy=0
iinput 0 we dc {cell*50n} ac 1

.control
* POLY RESISTOR BIAS
* The kit gives its poly resistors no flicker noise. We assume
* S_v = Kf * V^2 / (W * L * f) for each body and take its transfer to the
* output from its thermal noise, S_out = th^2 * Kf * R * I^2 / (4kT * W * L * f).
* weight holds R * I^2 / (4kT * W * L) of each body, W and L in m. The bias
* block's bodies are summed. The core's are left out: on the schematic their
* share was below 0.001 % of the sum, the vwe divider holding the rest. The
* drawn bias splits its resistors into bars under extraction names, which
* benches/poly_bodies.py finds in the netlist by the nets they join.
shell python3 $ROOT/benches/poly_bodies.py cells.spice bodies.sp
source bodies.sp
op
set bias_plot = $curplot
let boltzmann = 1.380649e-23
let weight = vector($body_count)*0
let index = 0
foreach body $bodies
  set resistance = @r.{$body}.rbody[resistance]
  set current = @r.{$body}.rbody[i]
  set width = @r.{$body}.rbody[w]
  set length = @r.{$body}.rbody[l]
  set temperature = @r.{$body}.rbody[temp]
  let weight[index] = $resistance*($current)^2/(4*boltzmann*($temperature + 273.15)*$width*$length)
  let index = index + 1
end

foreach cell_value 1 0
  alterparam cell = $cell_value
  alterparam gated = 0
  reset
  noise v(out) iinput dec 20 1 100 1
  let dumped = inoise_total
  set dumped_value = "$&dumped"

  * FLICKER PER UNIT KF
  setplot previous
  let flicker = 0*frequency
  let divider = 0*frequency
  let index = 0
  foreach body $bodies
    set thermal = onoise_r.{$body}.rbody_thermal
    let share = ($thermal)^2*{$bias_plot}.weight[index]/frequency
    let flicker = flicker + share
    if index < $divider_bodies
      let divider = divider + share
    end
    let index = index + 1
  end
  let input_flicker = flicker*(inoise_spectrum/onoise_spectrum)^2
  let input_divider = divider*(inoise_spectrum/onoise_spectrum)^2
  let points = length(frequency)
  let step = frequency[1,points-1] - frequency[0,points-2]
  let flicker_area = mean(step*(input_flicker[1,points-1] + input_flicker[0,points-2])/2)*(points-1)
  let divider_area = mean(step*(input_divider[1,points-1] + input_divider[0,points-2])/2)*(points-1)
  set flicker_value = "$&flicker_area"
  set divider_value = "$&divider_area"

  alterparam gated = 1
  reset
  noise v(out) iinput dec 20 1 100
  let both_gated = inoise_total
  let dumped_again = $dumped_value
  let flicker_again = $flicker_value
  let divider_again = $divider_value

  * In range B each period gates one copy for 1/32 of it, so the copies'
  * noise power enters at 1/64 each, taken here as white (duty in power).
  let copies_sq = max(both_gated^2 - dumped_again^2, 0)
  let total = sqrt(dumped_again^2 + copies_sq/64)
  let amplifiers_pa_rms = dumped_again*1e12
  let copies_pa_rms = sqrt(copies_sq/64)*1e12
  let noise_pa_rms = total*1e12

  * KF AT THE 5 PA LIMIT
  * in um^2, as W and L are given in the kit
  let kf_limit = (5e-12^2 - total^2)/flicker_again*1e12
  let divider_share_pct = 100*divider_again/flicker_again

  if $cell_value = 1
    echo "amplifiers_pa_rms = $&amplifiers_pa_rms"
    echo "copies_pa_rms = $&copies_pa_rms"
    echo "noise_pa_rms = $&noise_pa_rms"
    echo "flicker_kf_limit_cell = $&kf_limit"
  else
    echo "ground_noise_pa_rms = $&noise_pa_rms"
    echo "flicker_kf_limit = $&kf_limit"
    echo "divider_flicker_share_pct = $&divider_share_pct"
  end
end
echo "note: estimate from .noise; poly resistor flicker is not modelled by the kit and not added"
.endc
.end
