* RUN GUARDS
* Each whole-loop testbench includes this between two of its control sections, once `finished` is set, and
* saves the nodes named here. A run that trips a guard counts as unfinished.
* A VREF outside 1.15 to 1.25 V after the power-up ramp (the reference is 1.2 V at every corner) came from a poly
* string in a false state of the kit's resistor model (design notes).
* A DAC input that spends more than 20 ns in all between 20% and 80% of VDD after the ramp, or a VDAC more than
* half a code (10 mV) from the code that the controller drives, means that the code lines do not carry the code
* register to the DAC (design notes). VDAC is checked where the regulator holds the array on it: when the hold
* timer ends and just before each restore, from 2 us on. In active mode nothing reads VDAC. The supply ramp
* lifts VDAC above VREF, and it settles back with a time constant of about 0.17 us (wake testbench at tt: 1.253
* V at 0.15 us, 0.974 V at 0.42 us, 0.925 V at 0.8 us, 0.921 V at 1 us at code 31), so the restore that ends
* the power-on reset, about 0.42 us in, would read the ramp instead of the code lines.
.control
meas tran vref_low min v(vref) from=200n
meas tran vref_high max v(vref) from=200n
let vref_min_mv = vref_low * 1000
let vref_max_mv = vref_high * 1000
echo vref_min_mv = $&vref_min_mv
echo vref_max_mv = $&vref_max_mv

let guard_last = length(time) - 1
let guard_before = guard_last - 1
let guard_step = time[1,guard_last] - time[0,guard_before]
let guard_ramped = time[1,guard_last] gt 200n
let guard_supply = v(vdd)[guard_last]
let guard_half = 0.5 * guard_supply
let dac_input_off_ns = 0
foreach line dc0 dc1 dc2 dc3 dc4
  let guard_level = v(xdut.$line)[1,guard_last] / guard_supply
  let guard_off = (guard_level gt 0.2) * (guard_level lt 0.8) * guard_ramped
  let guard_off_ns = mean(guard_off * guard_step) * guard_last * 1e9
  if guard_off_ns gt dac_input_off_ns
    let dac_input_off_ns = guard_off_ns
  end
end

let dac_error_mv = 0
let guard_checks = 0
foreach guard_signal timer_done pgh_en
  let guard_high = v(xdut.$guard_signal) gt guard_half
  let guard_rises = floor(mean((guard_high[1,guard_last] - guard_high[0,guard_before]) gt 0.5) * guard_last + 0.5)
  let guard_rise = 1
  while guard_rise le guard_rises
    meas tran guard_edge_at when v(xdut.$guard_signal)=$&guard_half rise=$&guard_rise
    let guard_at = guard_edge_at - 2n
    meas tran guard_bit0 find v(xdut.xctrl.dc0_a) at=$&guard_at
    meas tran guard_bit1 find v(xdut.xctrl.dc1_a) at=$&guard_at
    meas tran guard_bit2 find v(xdut.xctrl.dc2_a) at=$&guard_at
    meas tran guard_bit3 find v(xdut.xctrl.dc3_a) at=$&guard_at
    meas tran guard_bit4 find v(xdut.xctrl.dc4_a) at=$&guard_at
    let guard_code = (guard_bit0 gt guard_half) + 2 * (guard_bit1 gt guard_half) + 4 * (guard_bit2 gt guard_half) + 8 * (guard_bit3 gt guard_half) + 16 * (guard_bit4 gt guard_half)
    meas tran guard_vdac find v(xdut.vdac) at=$&guard_at
    let guard_error_mv = abs(guard_vdac - 0.30 - 0.02 * guard_code) * 1000
    if guard_at gt 2e-6
      echo DAC check before $guard_signal rises at $&guard_edge_at s: code $&guard_code, VDAC $&guard_vdac V
      if guard_error_mv gt dac_error_mv
        let dac_error_mv = guard_error_mv
      end
      let guard_checks = guard_checks + 1
    end
    let guard_rise = guard_rise + 1
  end
end
echo dac_input_off_ns = $&dac_input_off_ns
echo dac_error_mv = $&dac_error_mv
echo dac_checks = $&guard_checks
let finished = finished * (vref_min_mv gt 1150) * (vref_max_mv lt 1250) * (dac_input_off_ns lt 20) * (dac_error_mv lt 10)
.endc
