regulator_dc: array supply against the DAC target over all 32 codes, loaded by the array in sleep
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../build/cells/array_schematic.spice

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
* The whole array with its canary row, as in sleep: bit lines held at VDDAR by the keepers, every
* word line clamped and the skew lines at VSS. The array draws from VDDAR through varray.
varray vddar vddar_arr 0
xarr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr
+ vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr vddar_arr
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddar_arr 0 vdd 0 0 0 vdd array_schematic

* STATES
* An operating point puts a symmetric latch at its metastable point, where both inverters conduct,
* so every cell starts from a stored 0. The poly strings are given their values too: the DAC string
* has false operating points with taps outside the reference, which gmin stepping can land on, and
* the bias string overflowed a power in the resistor model during direct Newton.
.ic v(xarr.xw0b0.q)=0 v(xarr.xw0b1.q)=0 v(xarr.xw0b2.q)=0 v(xarr.xw0b3.q)=0 v(xarr.xw0b4.q)=0 v(xarr.xw0b5.q)=0 v(xarr.xw0b6.q)=0 v(xarr.xw0b7.q)=0
.ic v(xarr.xw0b8.q)=0 v(xarr.xw0b9.q)=0 v(xarr.xw0b10.q)=0 v(xarr.xw0b11.q)=0 v(xarr.xw0b12.q)=0 v(xarr.xw0b13.q)=0 v(xarr.xw0b14.q)=0 v(xarr.xw0b15.q)=0
.ic v(xarr.xw1b0.q)=0 v(xarr.xw1b1.q)=0 v(xarr.xw1b2.q)=0 v(xarr.xw1b3.q)=0 v(xarr.xw1b4.q)=0 v(xarr.xw1b5.q)=0 v(xarr.xw1b6.q)=0 v(xarr.xw1b7.q)=0
.ic v(xarr.xw1b8.q)=0 v(xarr.xw1b9.q)=0 v(xarr.xw1b10.q)=0 v(xarr.xw1b11.q)=0 v(xarr.xw1b12.q)=0 v(xarr.xw1b13.q)=0 v(xarr.xw1b14.q)=0 v(xarr.xw1b15.q)=0
.ic v(xarr.xw2b0.q)=0 v(xarr.xw2b1.q)=0 v(xarr.xw2b2.q)=0 v(xarr.xw2b3.q)=0 v(xarr.xw2b4.q)=0 v(xarr.xw2b5.q)=0 v(xarr.xw2b6.q)=0 v(xarr.xw2b7.q)=0
.ic v(xarr.xw2b8.q)=0 v(xarr.xw2b9.q)=0 v(xarr.xw2b10.q)=0 v(xarr.xw2b11.q)=0 v(xarr.xw2b12.q)=0 v(xarr.xw2b13.q)=0 v(xarr.xw2b14.q)=0 v(xarr.xw2b15.q)=0
.ic v(xarr.xw3b0.q)=0 v(xarr.xw3b1.q)=0 v(xarr.xw3b2.q)=0 v(xarr.xw3b3.q)=0 v(xarr.xw3b4.q)=0 v(xarr.xw3b5.q)=0 v(xarr.xw3b6.q)=0 v(xarr.xw3b7.q)=0
.ic v(xarr.xw3b8.q)=0 v(xarr.xw3b9.q)=0 v(xarr.xw3b10.q)=0 v(xarr.xw3b11.q)=0 v(xarr.xw3b12.q)=0 v(xarr.xw3b13.q)=0 v(xarr.xw3b14.q)=0 v(xarr.xw3b15.q)=0
.ic v(xarr.xw4b0.q)=0 v(xarr.xw4b1.q)=0 v(xarr.xw4b2.q)=0 v(xarr.xw4b3.q)=0 v(xarr.xw4b4.q)=0 v(xarr.xw4b5.q)=0 v(xarr.xw4b6.q)=0 v(xarr.xw4b7.q)=0
.ic v(xarr.xw4b8.q)=0 v(xarr.xw4b9.q)=0 v(xarr.xw4b10.q)=0 v(xarr.xw4b11.q)=0 v(xarr.xw4b12.q)=0 v(xarr.xw4b13.q)=0 v(xarr.xw4b14.q)=0 v(xarr.xw4b15.q)=0
.ic v(xarr.xw5b0.q)=0 v(xarr.xw5b1.q)=0 v(xarr.xw5b2.q)=0 v(xarr.xw5b3.q)=0 v(xarr.xw5b4.q)=0 v(xarr.xw5b5.q)=0 v(xarr.xw5b6.q)=0 v(xarr.xw5b7.q)=0
.ic v(xarr.xw5b8.q)=0 v(xarr.xw5b9.q)=0 v(xarr.xw5b10.q)=0 v(xarr.xw5b11.q)=0 v(xarr.xw5b12.q)=0 v(xarr.xw5b13.q)=0 v(xarr.xw5b14.q)=0 v(xarr.xw5b15.q)=0
.ic v(xarr.xw6b0.q)=0 v(xarr.xw6b1.q)=0 v(xarr.xw6b2.q)=0 v(xarr.xw6b3.q)=0 v(xarr.xw6b4.q)=0 v(xarr.xw6b5.q)=0 v(xarr.xw6b6.q)=0 v(xarr.xw6b7.q)=0
.ic v(xarr.xw6b8.q)=0 v(xarr.xw6b9.q)=0 v(xarr.xw6b10.q)=0 v(xarr.xw6b11.q)=0 v(xarr.xw6b12.q)=0 v(xarr.xw6b13.q)=0 v(xarr.xw6b14.q)=0 v(xarr.xw6b15.q)=0
.ic v(xarr.xw7b0.q)=0 v(xarr.xw7b1.q)=0 v(xarr.xw7b2.q)=0 v(xarr.xw7b3.q)=0 v(xarr.xw7b4.q)=0 v(xarr.xw7b5.q)=0 v(xarr.xw7b6.q)=0 v(xarr.xw7b7.q)=0
.ic v(xarr.xw7b8.q)=0 v(xarr.xw7b9.q)=0 v(xarr.xw7b10.q)=0 v(xarr.xw7b11.q)=0 v(xarr.xw7b12.q)=0 v(xarr.xw7b13.q)=0 v(xarr.xw7b14.q)=0 v(xarr.xw7b15.q)=0
.ic v(xarr.xw8b0.q)=0 v(xarr.xw8b1.q)=0 v(xarr.xw8b2.q)=0 v(xarr.xw8b3.q)=0 v(xarr.xw8b4.q)=0 v(xarr.xw8b5.q)=0 v(xarr.xw8b6.q)=0 v(xarr.xw8b7.q)=0
.ic v(xarr.xw8b8.q)=0 v(xarr.xw8b9.q)=0 v(xarr.xw8b10.q)=0 v(xarr.xw8b11.q)=0 v(xarr.xw8b12.q)=0 v(xarr.xw8b13.q)=0 v(xarr.xw8b14.q)=0 v(xarr.xw8b15.q)=0
.ic v(xarr.xw9b0.q)=0 v(xarr.xw9b1.q)=0 v(xarr.xw9b2.q)=0 v(xarr.xw9b3.q)=0 v(xarr.xw9b4.q)=0 v(xarr.xw9b5.q)=0 v(xarr.xw9b6.q)=0 v(xarr.xw9b7.q)=0
.ic v(xarr.xw9b8.q)=0 v(xarr.xw9b9.q)=0 v(xarr.xw9b10.q)=0 v(xarr.xw9b11.q)=0 v(xarr.xw9b12.q)=0 v(xarr.xw9b13.q)=0 v(xarr.xw9b14.q)=0 v(xarr.xw9b15.q)=0
.ic v(xarr.xw10b0.q)=0 v(xarr.xw10b1.q)=0 v(xarr.xw10b2.q)=0 v(xarr.xw10b3.q)=0 v(xarr.xw10b4.q)=0 v(xarr.xw10b5.q)=0 v(xarr.xw10b6.q)=0 v(xarr.xw10b7.q)=0
.ic v(xarr.xw10b8.q)=0 v(xarr.xw10b9.q)=0 v(xarr.xw10b10.q)=0 v(xarr.xw10b11.q)=0 v(xarr.xw10b12.q)=0 v(xarr.xw10b13.q)=0 v(xarr.xw10b14.q)=0 v(xarr.xw10b15.q)=0
.ic v(xarr.xw11b0.q)=0 v(xarr.xw11b1.q)=0 v(xarr.xw11b2.q)=0 v(xarr.xw11b3.q)=0 v(xarr.xw11b4.q)=0 v(xarr.xw11b5.q)=0 v(xarr.xw11b6.q)=0 v(xarr.xw11b7.q)=0
.ic v(xarr.xw11b8.q)=0 v(xarr.xw11b9.q)=0 v(xarr.xw11b10.q)=0 v(xarr.xw11b11.q)=0 v(xarr.xw11b12.q)=0 v(xarr.xw11b13.q)=0 v(xarr.xw11b14.q)=0 v(xarr.xw11b15.q)=0
.ic v(xarr.xw12b0.q)=0 v(xarr.xw12b1.q)=0 v(xarr.xw12b2.q)=0 v(xarr.xw12b3.q)=0 v(xarr.xw12b4.q)=0 v(xarr.xw12b5.q)=0 v(xarr.xw12b6.q)=0 v(xarr.xw12b7.q)=0
.ic v(xarr.xw12b8.q)=0 v(xarr.xw12b9.q)=0 v(xarr.xw12b10.q)=0 v(xarr.xw12b11.q)=0 v(xarr.xw12b12.q)=0 v(xarr.xw12b13.q)=0 v(xarr.xw12b14.q)=0 v(xarr.xw12b15.q)=0
.ic v(xarr.xw13b0.q)=0 v(xarr.xw13b1.q)=0 v(xarr.xw13b2.q)=0 v(xarr.xw13b3.q)=0 v(xarr.xw13b4.q)=0 v(xarr.xw13b5.q)=0 v(xarr.xw13b6.q)=0 v(xarr.xw13b7.q)=0
.ic v(xarr.xw13b8.q)=0 v(xarr.xw13b9.q)=0 v(xarr.xw13b10.q)=0 v(xarr.xw13b11.q)=0 v(xarr.xw13b12.q)=0 v(xarr.xw13b13.q)=0 v(xarr.xw13b14.q)=0 v(xarr.xw13b15.q)=0
.ic v(xarr.xw14b0.q)=0 v(xarr.xw14b1.q)=0 v(xarr.xw14b2.q)=0 v(xarr.xw14b3.q)=0 v(xarr.xw14b4.q)=0 v(xarr.xw14b5.q)=0 v(xarr.xw14b6.q)=0 v(xarr.xw14b7.q)=0
.ic v(xarr.xw14b8.q)=0 v(xarr.xw14b9.q)=0 v(xarr.xw14b10.q)=0 v(xarr.xw14b11.q)=0 v(xarr.xw14b12.q)=0 v(xarr.xw14b13.q)=0 v(xarr.xw14b14.q)=0 v(xarr.xw14b15.q)=0
.ic v(xarr.xw15b0.q)=0 v(xarr.xw15b1.q)=0 v(xarr.xw15b2.q)=0 v(xarr.xw15b3.q)=0 v(xarr.xw15b4.q)=0 v(xarr.xw15b5.q)=0 v(xarr.xw15b6.q)=0 v(xarr.xw15b7.q)=0
.ic v(xarr.xw15b8.q)=0 v(xarr.xw15b9.q)=0 v(xarr.xw15b10.q)=0 v(xarr.xw15b11.q)=0 v(xarr.xw15b12.q)=0 v(xarr.xw15b13.q)=0 v(xarr.xw15b14.q)=0 v(xarr.xw15b15.q)=0
.ic v(xarr.xcanary0.q)=0 v(xarr.xcanary1.q)=0 v(xarr.xcanary2.q)=0 v(xarr.xcanary3.q)=0 v(xarr.xcanary4.q)=0 v(xarr.xcanary5.q)=0 v(xarr.xcanary6.q)=0 v(xarr.xcanary7.q)=0
.ic v(xarr.xcanary8.q)=0 v(xarr.xcanary9.q)=0 v(xarr.xcanary10.q)=0 v(xarr.xcanary11.q)=0 v(xarr.xcanary12.q)=0 v(xarr.xcanary13.q)=0 v(xarr.xcanary14.q)=0 v(xarr.xcanary15.q)=0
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
