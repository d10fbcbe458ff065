regulator_dc: array supply against the DAC target over all 32 codes, loaded by the array in sleep
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_pin 0 {vref}
rref vref_pin vref 10

* CODE
* The code steps up once every 4 us in one transient. Half a step is added so that no bit sits on an
* edge of floor().
vcode code 0 pwl(0 0 4u 0 4.001u 1 8u 1 8.001u 2 12u 2 12.001u 3 16u 3 16.001u 4 20u 4 20.001u 5 24u
+ 5 24.001u 6 28u 6 28.001u 7 32u 7 32.001u 8 36u 8 36.001u 9 40u 9 40.001u 10 44u 10 44.001u 11 48u
+ 11 48.001u 12 52u 12 52.001u 13 56u 13 56.001u 14 60u 14 60.001u 15 64u 15 64.001u 16 68u 16
+ 68.001u 17 72u 17 72.001u 18 76u 18 76.001u 19 80u 19 80.001u 20 84u 20 84.001u 21 88u 21 88.001u
+ 22 92u 22 92.001u 23 96u 23 96.001u 24 100u 24 100.001u 25 104u 25 104.001u 26 108u 26 108.001u 27
+ 112u 27 112.001u 28 116u 28 116.001u 29 120u 29 120.001u 30 124u 30 124.001u 31 128u 31)
bd0 d0_pin 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bd1 d1_pin 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd2 d2_pin 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd3 d3_pin 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd4 d4_pin 0 v = {vdd} * floor((v(code) + 0.5) / 16)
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
* The array in sleep, as a replica (benches/sleep_replica.inc). The full array cost a run at tt 139 to 185 s,
* nearly all of it in the transient's matrix loads (design notes, Sign-off within its CI budget). The array
* draws from VDDAR through varray.
varray vddar vddar_arr 0
.include sleep_replica.inc

* STATES
* The poly strings are given their values: the DAC string has false operating points with taps outside the
* reference, which gmin stepping can land on, and the bias string overflowed a power in the resistor model
* during direct Newton.
.nodeset v(xreg.rb1)={vref*7/8} v(xreg.rb2)={vref*3/4} v(xreg.rb3)={vref*5/8} v(nbias)={vref/2}

.control
set num_threads=1
save vddar vdac varray#branch
tran 20n 128u 0 0.2u
set worst_reg = 0
set worst_dac = 0
set worst_offset = 0
set worst_load = 0
set missing = 0

* each code is read over the last 0.5 us of its step
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let t_to = ($code + 1) * 4e-6 - 20e-9
  let t_from = t_to - 0.5e-6
  meas tran v_reg avg v(vddar) from=$&t_from to=$&t_to
  meas tran v_dac avg v(vdac) from=$&t_from to=$&t_to
  meas tran i_load avg varray#branch from=$&t_from to=$&t_to
  let target = 0.30 + 0.02 * $code

  * a false operating point of the poly string shows up as a tap outside the reference
  if v_reg > 1.2 | v_dac > 1.2 | v_reg < 0.1 | v_dac < 0.1
    set missing = 1
  end
  let reg_err = abs(v_reg - target) * 1000
  let dac_err = abs(v_dac - target) * 1000
  let off_err = abs(v_reg - v_dac) * 1000
  let load = i_load * 1e9
  echo "code $code: error $&reg_err mV, array load $&load nA"
  if reg_err > $worst_reg
    set worst_reg = "$&reg_err"
  end
  if dac_err > $worst_dac
    set worst_dac = "$&dac_err"
  end
  if off_err > $worst_offset
    set worst_offset = "$&off_err"
  end
  if load > $worst_load
    set worst_load = "$&load"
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
echo "load_na = $worst_load"
rusage all
.endc
.end
