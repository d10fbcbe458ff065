* drv: static retention of the array's worst cell, both stored values, at 0 and 70 C

.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../build/cells/array_schematic.spice
.include ../cells/skew_bias.spice
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 1p

* LEAKER BIAS FROM THE REGULATOR
* The leakers mirror the regulator's own NBIAS, with SKEW_EN high as in a calibration and REG_EN and
* DIS_EN low. The regulator's VDDAR port sits on the ramped supply as in the macro, and the ramp
* source takes up whatever the regulator passes into it.
vlow low_source 0 0
rreg_en low_source reg_en 1k
rdis_en low_source dis_en 1k
rcode0 low_source d0 1k
rcode1 low_source d1 1k
rcode2 low_source d2 1k
rcode3 low_source d3 1k
rcode4 low_source d4 1k
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp ska skb skc regulator

* SKEW SELECT
vsel_en sel_en 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
bskew_en skew_en_src 0 v = {vdd} * v(sel_en)
bskew0 skew0_src 0 v = {vdd} * v(sel0)
bskew1 skew1_src 0 v = {vdd} * v(sel1)
rskew_en skew_en_src skew_en 10k
rskew0 skew0_src skew0 10k
rskew1 skew1_src skew1 10k
xskew nbias skew_en skew0 skew1 ska skb skc skp vdd 0 skew_bias

* WRITE, THEN RAMP VDDAR
* DC continuation through a latch flip often lands the other latches in the
* wrong state, so VDDAR is ramped slowly in a transient instead. Below 0.4 V the
* ramp falls 0.12 V/s, slower than the 0.14 V/s that moved the result by less
* than 2 mV against a ramp ten times slower. The step cap of 14 ms keeps each
* step under 2 mV, and a failure is read at the middle of its last step. The
* canaries are ramped in drv_canary.sp, without the data array.
vddar vddar 0 pwl(0 0.6 0.5u 0.6 4 0.05)
vword word_src 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0)
rword word_src wl 1k
vforce force 0 pwl(0 1 0.3u 1 0.31u 0)
vdata data 0 1
bbl bl_src 0 v = v(vddar) * (1 - v(force) + v(force) * v(data))
bblb blb_src 0 v = v(vddar) * (1 - v(force) * v(data))

* ARRAY
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl
+ vddar 0 vdd ska skb skc skp array_schematic

rbl0 bl_src bl0 1k
rblb0 blb_src blb0 1k
rbl1 bl_src bl1 1k
rblb1 blb_src blb1 1k
rbl2 bl_src bl2 1k
rblb2 blb_src blb2 1k
rbl3 bl_src bl3 1k
rblb3 blb_src blb3 1k
rbl4 bl_src bl4 1k
rblb4 blb_src blb4 1k
rbl5 bl_src bl5 1k
rblb5 blb_src blb5 1k
rbl6 bl_src bl6 1k
rblb6 blb_src blb6 1k
rbl7 bl_src bl7 1k
rblb7 blb_src blb7 1k
rbl8 bl_src bl8 1k
rblb8 blb_src blb8 1k
rbl9 bl_src bl9 1k
rblb9 blb_src blb9 1k
rbl10 bl_src bl10 1k
rblb10 blb_src blb10 1k
rbl11 bl_src bl11 1k
rblb11 blb_src blb11 1k
rbl12 bl_src bl12 1k
rblb12 blb_src blb12 1k
rbl13 bl_src bl13 1k
rblb13 blb_src blb13 1k
rbl14 bl_src bl14 1k
rblb14 blb_src blb14 1k
rbl15 bl_src bl15 1k
rblb15 blb_src blb15 1k

* LOST-STATE COUNTERS
* One flag a cell, summed on array_lost, written by benches/drv_counters.py.
.include ../build/bench/drv_array_counters.spice

* A latch lost at the very start reports the starting voltage, so it fails the margin.
.control
* Gear integration, because trapezoidal ringing after the long ramp steps
* upset idle latches. Sparse 1.3 replaces KLU, which takes minutes per ramp on
* this deck.
set num_threads=1
option noinit method=gear sparse
save vddar array_lost
let cell_drv = 0 * vector(2)
let ti = 0
foreach tc 0 70
  option temp=$tc

  * BOTH STORED VALUES
  * The skew is off so that the canaries hold and cost no time steps.
  alter vsel_en dc=0
  alter @vddar[pwl] = [ 0 0.6 0.5u 0.6 0.1 0.4 3 0.05 ]
  foreach value 1 0
    alter vdata dc=$value
    delete all
    stop when v(array_lost) > 0.5
    tran 200m 3 0 14m
    let last = length(time) - 1
    let fail = vddar[0]
    if last > 0
      if array_lost[last] > 0.5
        let fail = (vddar[last] + vddar[last - 1]) / 2
      else
        let fail = vddar[last]
      end
    end
    if fail > cell_drv[ti]
      let cell_drv[ti] = fail
    end
  end
  let ti = ti + 1
end

let drv_cold_mv = 1000 * cell_drv[0]
let drv_hot_mv = 1000 * cell_drv[1]
echo "drv_cold_mv = $&drv_cold_mv"
echo "drv_hot_mv = $&drv_hot_mv"
rusage all
.endc

.end
