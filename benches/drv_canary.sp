* drv: first canary failure at every SKEW setting, at 0 and 70 C

.include ../cells/canary_cell.spice
.include ../cells/skew_bias.spice
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice

* CANARY ROW
* The row as the array lays it out, with a dummy at each end, on the bit lines of columns 0 to 15. The data
* cells on the same bit lines stay off their word lines while the canaries are ramped, so they are left out.
.subckt canary_row BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WLC VDDAR VSS VDD SKA SKB SKC SKP
xcanary0 BL0 BLB0 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary1 BL1 BLB1 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary2 BL2 BLB2 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary3 BL3 BLB3 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary4 BL4 BLB4 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary5 BL5 BLB5 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary6 BL6 BLB6 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary7 BL7 BLB7 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary8 BL8 BLB8 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary9 BL9 BLB9 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary10 BL10 BLB10 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary11 BL11 BLB11 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary12 BL12 BLB12 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary13 BL13 BLB13 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary14 BL14 BLB14 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary15 BL15 BLB15 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary_l VDDAR VSS WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary_r VDDAR VSS WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
.ends canary_row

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
vsel_en sel_en 0 1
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
* The canaries are written to their weak value (Q = 1) at 0.95 V, then VDDAR falls to 0.75 V in 0.5 ms and
* on at 11.5 mV/ms. The step cap of 0.15 ms keeps each step under 2 mV, and the first flip is read at the
* middle of its last step. DC continuation through a latch flip lands the other latches in the wrong state,
* so the ramp is a transient.
vddar vddar 0 pwl(0 0.95 0.5u 0.95 0.5m 0.75 48.3m 0.2)
vword word_src 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0)
rword word_src wl 1k
vforce force 0 pwl(0 1 0.3u 1 0.31u 0)
bbl bl_src 0 v = v(vddar)
bblb blb_src 0 v = v(vddar) * (1 - v(force))

xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl vddar 0 vdd ska skb skc skp canary_row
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
* One flag a canary, summed on canary_lost, written by benches/drv_counters.py.
.include ../build/bench/drv_canary_counters.spice

* A canary that never fails reports 0 V, and one lost at the very start reports the starting voltage, so both
* fail the margin.
.control
* Gear integration, because trapezoidal ringing after the long ramp steps upset idle latches whenever a canary
* flipped.
set num_threads=1
option noinit method=gear sparse
save vddar canary_lost
let canary_first = 0 * vector(8)
let ti = 0
foreach tc 0 70
  option temp=$tc
  foreach skew 0 1 2 3
    alter vsel0 dc=0
    alter vsel1 dc=0
    if $skew = 1
      alter vsel0 dc=1
    end
    if $skew = 2
      alter vsel1 dc=1
    end
    if $skew = 3
      alter vsel0 dc=1
      alter vsel1 dc=1
    end
    delete all
    stop when v(canary_lost) > 0.5
    tran 5m 48.3m 0 0.15m
    let last = length(time) - 1
    let canary_first[4 * ti + $skew] = vddar[0]
    if last > 0
      if canary_lost[last] > 0.5
        let canary_first[4 * ti + $skew] = (vddar[last] + vddar[last - 1]) / 2
      else
        let canary_first[4 * ti + $skew] = 0
      end
    end
  end
  let ti = ti + 1
end

let canary_skew0_cold_mv = 1000 * canary_first[0]
let canary_skew0_hot_mv = 1000 * canary_first[4]
echo "canary_skew0_cold_mv = $&canary_skew0_cold_mv"
echo "canary_skew0_hot_mv = $&canary_skew0_hot_mv"
let canary_skew1_cold_mv = 1000 * canary_first[1]
let canary_skew1_hot_mv = 1000 * canary_first[5]
echo "canary_skew1_cold_mv = $&canary_skew1_cold_mv"
echo "canary_skew1_hot_mv = $&canary_skew1_hot_mv"
let canary_skew2_cold_mv = 1000 * canary_first[2]
let canary_skew2_hot_mv = 1000 * canary_first[6]
echo "canary_skew2_cold_mv = $&canary_skew2_cold_mv"
echo "canary_skew2_hot_mv = $&canary_skew2_hot_mv"
let canary_skew3_cold_mv = 1000 * canary_first[3]
let canary_skew3_hot_mv = 1000 * canary_first[7]
echo "canary_skew3_cold_mv = $&canary_skew3_cold_mv"
echo "canary_skew3_hot_mv = $&canary_skew3_hot_mv"
rusage all
.endc

.end
