regulator_dc: array supply against the DAC target over all 32 codes at sleep load
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_pin 0 {vref}
rref vref_pin vref 10

* CODE
vd0 d0_pin 0 0
vd1 d1_pin 0 0
vd2 d2_pin 0 0
vd3 d3_pin 0 0
vd4 d4_pin 0 0
rd0 d0_pin d0 1k
rd1 d1_pin d1 1k
rd2 d2_pin d2 1k
rd3 d3_pin d3 1k
rd4 d4_pin d4 1k

* CONTROL
vregen reg_en_pin 0 {vdd}
rregen reg_en_pin reg_en 1k
vdisen dis_en 0 0
vskewen skew_en 0 0

* DUT
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp 0 0 0 regulator

* SLEEP LOAD
* array leakage, 60 to 180 nA over the code range
rarray vddar 0 5meg
carray vddar 0 1p

* The loop is solved as an operating point at each code, which gives the settled error. The solves
* fall back to gmin stepping, about 1.3 s each.
.option noopiter
.control
save vddar vdac vdd
op
let supply = v(vdd)
set supply = "$&supply"
set worst_reg = 0
set worst_dac = 0
set worst_offset = 0
set missing = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $supply * ($code - 2 * floor($code / 2))
  let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
  let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
  let bit4 = $supply * floor($code / 16)
  alter vd0 dc = $&bit0
  alter vd1 dc = $&bit1
  alter vd2 dc = $&bit2
  alter vd3 dc = $&bit3
  alter vd4 dc = $&bit4
  op
  let target = 0.30 + 0.02 * $code

  * a false operating point of the poly string shows up as a tap outside the reference
  if v(vddar) > 1.2 | v(vdac) > 1.2 | v(vddar) < 0.1 | v(vdac) < 0.1
    set missing = 1
  end
  let reg_err = abs(v(vddar) - target) * 1000
  let dac_err = abs(v(vdac) - target) * 1000
  let off_err = abs(v(vddar) - v(vdac)) * 1000
  if reg_err > $worst_reg
    set worst_reg = "$&reg_err"
  end
  if dac_err > $worst_dac
    set worst_dac = "$&dac_err"
  end
  if off_err > $worst_offset
    set worst_offset = "$&off_err"
  end
end

if $missing > 0
  set worst_reg = 1e6
  set worst_dac = 1e6
  set worst_offset = 1e6
end
echo "error_mv = $worst_reg"
echo "dac_error_mv = $worst_dac"
echo "offset_mv = $worst_offset"
.endc
.end
