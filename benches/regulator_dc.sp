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
* A replica of the array with its canary row, as in sleep: bit lines held at VDDAR by the keepers, every
* word line clamped and the skew lines at VSS. A quarter or a half of each kind of cell in the array is
* simulated, and a current-controlled source draws the same current again (or three times again) from VDDAR,
* so the regulator carries the whole array's leakage at each code. The full array cost a run at tt 139 to 185 s,
* nearly all of it in the transient's matrix loads (design notes, Sign-off cost); the replica's current is
* checked against the full array's by benches/array_load.sp. The array draws from VDDAR through varray.
* 304 cells with both bit lines at VDDAR (256 data cells, 48 in the dummy rows): 76, times 4.
* 38 cells of the side columns, BL at VDDAR and BLB at VSS: 19, times 2.
* 16 canaries: 8, times 2. 2 canaries of the side columns: 1, times 2.
varray vddar vddar_arr 0
vheld_sense vddar_arr held_arr 0
xh0 held_arr held_arr 0 held_arr 0 bitcell
xh1 held_arr held_arr 0 held_arr 0 bitcell
xh2 held_arr held_arr 0 held_arr 0 bitcell
xh3 held_arr held_arr 0 held_arr 0 bitcell
xh4 held_arr held_arr 0 held_arr 0 bitcell
xh5 held_arr held_arr 0 held_arr 0 bitcell
xh6 held_arr held_arr 0 held_arr 0 bitcell
xh7 held_arr held_arr 0 held_arr 0 bitcell
xh8 held_arr held_arr 0 held_arr 0 bitcell
xh9 held_arr held_arr 0 held_arr 0 bitcell
xh10 held_arr held_arr 0 held_arr 0 bitcell
xh11 held_arr held_arr 0 held_arr 0 bitcell
xh12 held_arr held_arr 0 held_arr 0 bitcell
xh13 held_arr held_arr 0 held_arr 0 bitcell
xh14 held_arr held_arr 0 held_arr 0 bitcell
xh15 held_arr held_arr 0 held_arr 0 bitcell
xh16 held_arr held_arr 0 held_arr 0 bitcell
xh17 held_arr held_arr 0 held_arr 0 bitcell
xh18 held_arr held_arr 0 held_arr 0 bitcell
xh19 held_arr held_arr 0 held_arr 0 bitcell
xh20 held_arr held_arr 0 held_arr 0 bitcell
xh21 held_arr held_arr 0 held_arr 0 bitcell
xh22 held_arr held_arr 0 held_arr 0 bitcell
xh23 held_arr held_arr 0 held_arr 0 bitcell
xh24 held_arr held_arr 0 held_arr 0 bitcell
xh25 held_arr held_arr 0 held_arr 0 bitcell
xh26 held_arr held_arr 0 held_arr 0 bitcell
xh27 held_arr held_arr 0 held_arr 0 bitcell
xh28 held_arr held_arr 0 held_arr 0 bitcell
xh29 held_arr held_arr 0 held_arr 0 bitcell
xh30 held_arr held_arr 0 held_arr 0 bitcell
xh31 held_arr held_arr 0 held_arr 0 bitcell
xh32 held_arr held_arr 0 held_arr 0 bitcell
xh33 held_arr held_arr 0 held_arr 0 bitcell
xh34 held_arr held_arr 0 held_arr 0 bitcell
xh35 held_arr held_arr 0 held_arr 0 bitcell
xh36 held_arr held_arr 0 held_arr 0 bitcell
xh37 held_arr held_arr 0 held_arr 0 bitcell
xh38 held_arr held_arr 0 held_arr 0 bitcell
xh39 held_arr held_arr 0 held_arr 0 bitcell
xh40 held_arr held_arr 0 held_arr 0 bitcell
xh41 held_arr held_arr 0 held_arr 0 bitcell
xh42 held_arr held_arr 0 held_arr 0 bitcell
xh43 held_arr held_arr 0 held_arr 0 bitcell
xh44 held_arr held_arr 0 held_arr 0 bitcell
xh45 held_arr held_arr 0 held_arr 0 bitcell
xh46 held_arr held_arr 0 held_arr 0 bitcell
xh47 held_arr held_arr 0 held_arr 0 bitcell
xh48 held_arr held_arr 0 held_arr 0 bitcell
xh49 held_arr held_arr 0 held_arr 0 bitcell
xh50 held_arr held_arr 0 held_arr 0 bitcell
xh51 held_arr held_arr 0 held_arr 0 bitcell
xh52 held_arr held_arr 0 held_arr 0 bitcell
xh53 held_arr held_arr 0 held_arr 0 bitcell
xh54 held_arr held_arr 0 held_arr 0 bitcell
xh55 held_arr held_arr 0 held_arr 0 bitcell
xh56 held_arr held_arr 0 held_arr 0 bitcell
xh57 held_arr held_arr 0 held_arr 0 bitcell
xh58 held_arr held_arr 0 held_arr 0 bitcell
xh59 held_arr held_arr 0 held_arr 0 bitcell
xh60 held_arr held_arr 0 held_arr 0 bitcell
xh61 held_arr held_arr 0 held_arr 0 bitcell
xh62 held_arr held_arr 0 held_arr 0 bitcell
xh63 held_arr held_arr 0 held_arr 0 bitcell
xh64 held_arr held_arr 0 held_arr 0 bitcell
xh65 held_arr held_arr 0 held_arr 0 bitcell
xh66 held_arr held_arr 0 held_arr 0 bitcell
xh67 held_arr held_arr 0 held_arr 0 bitcell
xh68 held_arr held_arr 0 held_arr 0 bitcell
xh69 held_arr held_arr 0 held_arr 0 bitcell
xh70 held_arr held_arr 0 held_arr 0 bitcell
xh71 held_arr held_arr 0 held_arr 0 bitcell
xh72 held_arr held_arr 0 held_arr 0 bitcell
xh73 held_arr held_arr 0 held_arr 0 bitcell
xh74 held_arr held_arr 0 held_arr 0 bitcell
xh75 held_arr held_arr 0 held_arr 0 bitcell
fheld vddar_arr 0 vheld_sense 3
vside_sense vddar_arr side_arr 0
xs0 side_arr 0 0 side_arr 0 bitcell
xs1 side_arr 0 0 side_arr 0 bitcell
xs2 side_arr 0 0 side_arr 0 bitcell
xs3 side_arr 0 0 side_arr 0 bitcell
xs4 side_arr 0 0 side_arr 0 bitcell
xs5 side_arr 0 0 side_arr 0 bitcell
xs6 side_arr 0 0 side_arr 0 bitcell
xs7 side_arr 0 0 side_arr 0 bitcell
xs8 side_arr 0 0 side_arr 0 bitcell
xs9 side_arr 0 0 side_arr 0 bitcell
xs10 side_arr 0 0 side_arr 0 bitcell
xs11 side_arr 0 0 side_arr 0 bitcell
xs12 side_arr 0 0 side_arr 0 bitcell
xs13 side_arr 0 0 side_arr 0 bitcell
xs14 side_arr 0 0 side_arr 0 bitcell
xs15 side_arr 0 0 side_arr 0 bitcell
xs16 side_arr 0 0 side_arr 0 bitcell
xs17 side_arr 0 0 side_arr 0 bitcell
xs18 side_arr 0 0 side_arr 0 bitcell
fside vddar_arr 0 vside_sense 1
vcanary_sense vddar_arr canary_arr 0
xc0 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc1 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc2 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc3 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc4 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc5 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc6 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
xc7 canary_arr canary_arr 0 canary_arr 0 vdd 0 0 0 vdd canary_cell
fcanary vddar_arr 0 vcanary_sense 1
vcanary_side_sense vddar_arr canary_side_arr 0
xcs0 canary_side_arr 0 0 canary_side_arr 0 vdd 0 0 0 vdd canary_cell
fcanary_side vddar_arr 0 vcanary_side_sense 1

* STATES
* An operating point puts a symmetric latch at its metastable point, where both inverters conduct, and
* without mismatch it stays there, so every cell starts from a stored 0. The poly strings are given their
* values too: the DAC string has false operating points with taps outside the reference, which gmin stepping
* can land on, and the bias string overflowed a power in the resistor model during direct Newton.
.ic v(xh0.q)=0 v(xh1.q)=0 v(xh2.q)=0 v(xh3.q)=0 v(xh4.q)=0 v(xh5.q)=0 v(xh6.q)=0 v(xh7.q)=0
.ic v(xh8.q)=0 v(xh9.q)=0 v(xh10.q)=0 v(xh11.q)=0 v(xh12.q)=0 v(xh13.q)=0 v(xh14.q)=0 v(xh15.q)=0
.ic v(xh16.q)=0 v(xh17.q)=0 v(xh18.q)=0 v(xh19.q)=0 v(xh20.q)=0 v(xh21.q)=0 v(xh22.q)=0 v(xh23.q)=0
.ic v(xh24.q)=0 v(xh25.q)=0 v(xh26.q)=0 v(xh27.q)=0 v(xh28.q)=0 v(xh29.q)=0 v(xh30.q)=0 v(xh31.q)=0
.ic v(xh32.q)=0 v(xh33.q)=0 v(xh34.q)=0 v(xh35.q)=0 v(xh36.q)=0 v(xh37.q)=0 v(xh38.q)=0 v(xh39.q)=0
.ic v(xh40.q)=0 v(xh41.q)=0 v(xh42.q)=0 v(xh43.q)=0 v(xh44.q)=0 v(xh45.q)=0 v(xh46.q)=0 v(xh47.q)=0
.ic v(xh48.q)=0 v(xh49.q)=0 v(xh50.q)=0 v(xh51.q)=0 v(xh52.q)=0 v(xh53.q)=0 v(xh54.q)=0 v(xh55.q)=0
.ic v(xh56.q)=0 v(xh57.q)=0 v(xh58.q)=0 v(xh59.q)=0 v(xh60.q)=0 v(xh61.q)=0 v(xh62.q)=0 v(xh63.q)=0
.ic v(xh64.q)=0 v(xh65.q)=0 v(xh66.q)=0 v(xh67.q)=0 v(xh68.q)=0 v(xh69.q)=0 v(xh70.q)=0 v(xh71.q)=0
.ic v(xh72.q)=0 v(xh73.q)=0 v(xh74.q)=0 v(xh75.q)=0
.ic v(xs0.q)=0 v(xs1.q)=0 v(xs2.q)=0 v(xs3.q)=0 v(xs4.q)=0 v(xs5.q)=0 v(xs6.q)=0 v(xs7.q)=0
.ic v(xs8.q)=0 v(xs9.q)=0 v(xs10.q)=0 v(xs11.q)=0 v(xs12.q)=0 v(xs13.q)=0 v(xs14.q)=0 v(xs15.q)=0
.ic v(xs16.q)=0 v(xs17.q)=0 v(xs18.q)=0
.ic v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0
.ic v(xcs0.q)=0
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
