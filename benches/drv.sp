* drv: static retention of the array and canary failure voltages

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
* array ramp falls 0.12 V/s, slower than the 0.14 V/s that moved the result by
* less than 2 mV against a ramp ten times slower. The step caps (0.15 ms on the
* canary ramp, 14 ms on the array ramp) keep each step under 2 mV, and a failure
* is read at the middle of its last step.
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
* Each flag sources 1 A into a 1 ohm sum, so a node voltage counts the cells
* that no longer hold the written value.
blost0_0 0 array_lost i = u((v(xarr.xw0b0.qb) - v(xarr.xw0b0.q)) * (2 * v(data) - 1))
blost0_1 0 array_lost i = u((v(xarr.xw0b1.qb) - v(xarr.xw0b1.q)) * (2 * v(data) - 1))
blost0_2 0 array_lost i = u((v(xarr.xw0b2.qb) - v(xarr.xw0b2.q)) * (2 * v(data) - 1))
blost0_3 0 array_lost i = u((v(xarr.xw0b3.qb) - v(xarr.xw0b3.q)) * (2 * v(data) - 1))
blost0_4 0 array_lost i = u((v(xarr.xw0b4.qb) - v(xarr.xw0b4.q)) * (2 * v(data) - 1))
blost0_5 0 array_lost i = u((v(xarr.xw0b5.qb) - v(xarr.xw0b5.q)) * (2 * v(data) - 1))
blost0_6 0 array_lost i = u((v(xarr.xw0b6.qb) - v(xarr.xw0b6.q)) * (2 * v(data) - 1))
blost0_7 0 array_lost i = u((v(xarr.xw0b7.qb) - v(xarr.xw0b7.q)) * (2 * v(data) - 1))
blost0_8 0 array_lost i = u((v(xarr.xw0b8.qb) - v(xarr.xw0b8.q)) * (2 * v(data) - 1))
blost0_9 0 array_lost i = u((v(xarr.xw0b9.qb) - v(xarr.xw0b9.q)) * (2 * v(data) - 1))
blost0_10 0 array_lost i = u((v(xarr.xw0b10.qb) - v(xarr.xw0b10.q)) * (2 * v(data) - 1))
blost0_11 0 array_lost i = u((v(xarr.xw0b11.qb) - v(xarr.xw0b11.q)) * (2 * v(data) - 1))
blost0_12 0 array_lost i = u((v(xarr.xw0b12.qb) - v(xarr.xw0b12.q)) * (2 * v(data) - 1))
blost0_13 0 array_lost i = u((v(xarr.xw0b13.qb) - v(xarr.xw0b13.q)) * (2 * v(data) - 1))
blost0_14 0 array_lost i = u((v(xarr.xw0b14.qb) - v(xarr.xw0b14.q)) * (2 * v(data) - 1))
blost0_15 0 array_lost i = u((v(xarr.xw0b15.qb) - v(xarr.xw0b15.q)) * (2 * v(data) - 1))
blost1_0 0 array_lost i = u((v(xarr.xw1b0.qb) - v(xarr.xw1b0.q)) * (2 * v(data) - 1))
blost1_1 0 array_lost i = u((v(xarr.xw1b1.qb) - v(xarr.xw1b1.q)) * (2 * v(data) - 1))
blost1_2 0 array_lost i = u((v(xarr.xw1b2.qb) - v(xarr.xw1b2.q)) * (2 * v(data) - 1))
blost1_3 0 array_lost i = u((v(xarr.xw1b3.qb) - v(xarr.xw1b3.q)) * (2 * v(data) - 1))
blost1_4 0 array_lost i = u((v(xarr.xw1b4.qb) - v(xarr.xw1b4.q)) * (2 * v(data) - 1))
blost1_5 0 array_lost i = u((v(xarr.xw1b5.qb) - v(xarr.xw1b5.q)) * (2 * v(data) - 1))
blost1_6 0 array_lost i = u((v(xarr.xw1b6.qb) - v(xarr.xw1b6.q)) * (2 * v(data) - 1))
blost1_7 0 array_lost i = u((v(xarr.xw1b7.qb) - v(xarr.xw1b7.q)) * (2 * v(data) - 1))
blost1_8 0 array_lost i = u((v(xarr.xw1b8.qb) - v(xarr.xw1b8.q)) * (2 * v(data) - 1))
blost1_9 0 array_lost i = u((v(xarr.xw1b9.qb) - v(xarr.xw1b9.q)) * (2 * v(data) - 1))
blost1_10 0 array_lost i = u((v(xarr.xw1b10.qb) - v(xarr.xw1b10.q)) * (2 * v(data) - 1))
blost1_11 0 array_lost i = u((v(xarr.xw1b11.qb) - v(xarr.xw1b11.q)) * (2 * v(data) - 1))
blost1_12 0 array_lost i = u((v(xarr.xw1b12.qb) - v(xarr.xw1b12.q)) * (2 * v(data) - 1))
blost1_13 0 array_lost i = u((v(xarr.xw1b13.qb) - v(xarr.xw1b13.q)) * (2 * v(data) - 1))
blost1_14 0 array_lost i = u((v(xarr.xw1b14.qb) - v(xarr.xw1b14.q)) * (2 * v(data) - 1))
blost1_15 0 array_lost i = u((v(xarr.xw1b15.qb) - v(xarr.xw1b15.q)) * (2 * v(data) - 1))
blost2_0 0 array_lost i = u((v(xarr.xw2b0.qb) - v(xarr.xw2b0.q)) * (2 * v(data) - 1))
blost2_1 0 array_lost i = u((v(xarr.xw2b1.qb) - v(xarr.xw2b1.q)) * (2 * v(data) - 1))
blost2_2 0 array_lost i = u((v(xarr.xw2b2.qb) - v(xarr.xw2b2.q)) * (2 * v(data) - 1))
blost2_3 0 array_lost i = u((v(xarr.xw2b3.qb) - v(xarr.xw2b3.q)) * (2 * v(data) - 1))
blost2_4 0 array_lost i = u((v(xarr.xw2b4.qb) - v(xarr.xw2b4.q)) * (2 * v(data) - 1))
blost2_5 0 array_lost i = u((v(xarr.xw2b5.qb) - v(xarr.xw2b5.q)) * (2 * v(data) - 1))
blost2_6 0 array_lost i = u((v(xarr.xw2b6.qb) - v(xarr.xw2b6.q)) * (2 * v(data) - 1))
blost2_7 0 array_lost i = u((v(xarr.xw2b7.qb) - v(xarr.xw2b7.q)) * (2 * v(data) - 1))
blost2_8 0 array_lost i = u((v(xarr.xw2b8.qb) - v(xarr.xw2b8.q)) * (2 * v(data) - 1))
blost2_9 0 array_lost i = u((v(xarr.xw2b9.qb) - v(xarr.xw2b9.q)) * (2 * v(data) - 1))
blost2_10 0 array_lost i = u((v(xarr.xw2b10.qb) - v(xarr.xw2b10.q)) * (2 * v(data) - 1))
blost2_11 0 array_lost i = u((v(xarr.xw2b11.qb) - v(xarr.xw2b11.q)) * (2 * v(data) - 1))
blost2_12 0 array_lost i = u((v(xarr.xw2b12.qb) - v(xarr.xw2b12.q)) * (2 * v(data) - 1))
blost2_13 0 array_lost i = u((v(xarr.xw2b13.qb) - v(xarr.xw2b13.q)) * (2 * v(data) - 1))
blost2_14 0 array_lost i = u((v(xarr.xw2b14.qb) - v(xarr.xw2b14.q)) * (2 * v(data) - 1))
blost2_15 0 array_lost i = u((v(xarr.xw2b15.qb) - v(xarr.xw2b15.q)) * (2 * v(data) - 1))
blost3_0 0 array_lost i = u((v(xarr.xw3b0.qb) - v(xarr.xw3b0.q)) * (2 * v(data) - 1))
blost3_1 0 array_lost i = u((v(xarr.xw3b1.qb) - v(xarr.xw3b1.q)) * (2 * v(data) - 1))
blost3_2 0 array_lost i = u((v(xarr.xw3b2.qb) - v(xarr.xw3b2.q)) * (2 * v(data) - 1))
blost3_3 0 array_lost i = u((v(xarr.xw3b3.qb) - v(xarr.xw3b3.q)) * (2 * v(data) - 1))
blost3_4 0 array_lost i = u((v(xarr.xw3b4.qb) - v(xarr.xw3b4.q)) * (2 * v(data) - 1))
blost3_5 0 array_lost i = u((v(xarr.xw3b5.qb) - v(xarr.xw3b5.q)) * (2 * v(data) - 1))
blost3_6 0 array_lost i = u((v(xarr.xw3b6.qb) - v(xarr.xw3b6.q)) * (2 * v(data) - 1))
blost3_7 0 array_lost i = u((v(xarr.xw3b7.qb) - v(xarr.xw3b7.q)) * (2 * v(data) - 1))
blost3_8 0 array_lost i = u((v(xarr.xw3b8.qb) - v(xarr.xw3b8.q)) * (2 * v(data) - 1))
blost3_9 0 array_lost i = u((v(xarr.xw3b9.qb) - v(xarr.xw3b9.q)) * (2 * v(data) - 1))
blost3_10 0 array_lost i = u((v(xarr.xw3b10.qb) - v(xarr.xw3b10.q)) * (2 * v(data) - 1))
blost3_11 0 array_lost i = u((v(xarr.xw3b11.qb) - v(xarr.xw3b11.q)) * (2 * v(data) - 1))
blost3_12 0 array_lost i = u((v(xarr.xw3b12.qb) - v(xarr.xw3b12.q)) * (2 * v(data) - 1))
blost3_13 0 array_lost i = u((v(xarr.xw3b13.qb) - v(xarr.xw3b13.q)) * (2 * v(data) - 1))
blost3_14 0 array_lost i = u((v(xarr.xw3b14.qb) - v(xarr.xw3b14.q)) * (2 * v(data) - 1))
blost3_15 0 array_lost i = u((v(xarr.xw3b15.qb) - v(xarr.xw3b15.q)) * (2 * v(data) - 1))
blost4_0 0 array_lost i = u((v(xarr.xw4b0.qb) - v(xarr.xw4b0.q)) * (2 * v(data) - 1))
blost4_1 0 array_lost i = u((v(xarr.xw4b1.qb) - v(xarr.xw4b1.q)) * (2 * v(data) - 1))
blost4_2 0 array_lost i = u((v(xarr.xw4b2.qb) - v(xarr.xw4b2.q)) * (2 * v(data) - 1))
blost4_3 0 array_lost i = u((v(xarr.xw4b3.qb) - v(xarr.xw4b3.q)) * (2 * v(data) - 1))
blost4_4 0 array_lost i = u((v(xarr.xw4b4.qb) - v(xarr.xw4b4.q)) * (2 * v(data) - 1))
blost4_5 0 array_lost i = u((v(xarr.xw4b5.qb) - v(xarr.xw4b5.q)) * (2 * v(data) - 1))
blost4_6 0 array_lost i = u((v(xarr.xw4b6.qb) - v(xarr.xw4b6.q)) * (2 * v(data) - 1))
blost4_7 0 array_lost i = u((v(xarr.xw4b7.qb) - v(xarr.xw4b7.q)) * (2 * v(data) - 1))
blost4_8 0 array_lost i = u((v(xarr.xw4b8.qb) - v(xarr.xw4b8.q)) * (2 * v(data) - 1))
blost4_9 0 array_lost i = u((v(xarr.xw4b9.qb) - v(xarr.xw4b9.q)) * (2 * v(data) - 1))
blost4_10 0 array_lost i = u((v(xarr.xw4b10.qb) - v(xarr.xw4b10.q)) * (2 * v(data) - 1))
blost4_11 0 array_lost i = u((v(xarr.xw4b11.qb) - v(xarr.xw4b11.q)) * (2 * v(data) - 1))
blost4_12 0 array_lost i = u((v(xarr.xw4b12.qb) - v(xarr.xw4b12.q)) * (2 * v(data) - 1))
blost4_13 0 array_lost i = u((v(xarr.xw4b13.qb) - v(xarr.xw4b13.q)) * (2 * v(data) - 1))
blost4_14 0 array_lost i = u((v(xarr.xw4b14.qb) - v(xarr.xw4b14.q)) * (2 * v(data) - 1))
blost4_15 0 array_lost i = u((v(xarr.xw4b15.qb) - v(xarr.xw4b15.q)) * (2 * v(data) - 1))
blost5_0 0 array_lost i = u((v(xarr.xw5b0.qb) - v(xarr.xw5b0.q)) * (2 * v(data) - 1))
blost5_1 0 array_lost i = u((v(xarr.xw5b1.qb) - v(xarr.xw5b1.q)) * (2 * v(data) - 1))
blost5_2 0 array_lost i = u((v(xarr.xw5b2.qb) - v(xarr.xw5b2.q)) * (2 * v(data) - 1))
blost5_3 0 array_lost i = u((v(xarr.xw5b3.qb) - v(xarr.xw5b3.q)) * (2 * v(data) - 1))
blost5_4 0 array_lost i = u((v(xarr.xw5b4.qb) - v(xarr.xw5b4.q)) * (2 * v(data) - 1))
blost5_5 0 array_lost i = u((v(xarr.xw5b5.qb) - v(xarr.xw5b5.q)) * (2 * v(data) - 1))
blost5_6 0 array_lost i = u((v(xarr.xw5b6.qb) - v(xarr.xw5b6.q)) * (2 * v(data) - 1))
blost5_7 0 array_lost i = u((v(xarr.xw5b7.qb) - v(xarr.xw5b7.q)) * (2 * v(data) - 1))
blost5_8 0 array_lost i = u((v(xarr.xw5b8.qb) - v(xarr.xw5b8.q)) * (2 * v(data) - 1))
blost5_9 0 array_lost i = u((v(xarr.xw5b9.qb) - v(xarr.xw5b9.q)) * (2 * v(data) - 1))
blost5_10 0 array_lost i = u((v(xarr.xw5b10.qb) - v(xarr.xw5b10.q)) * (2 * v(data) - 1))
blost5_11 0 array_lost i = u((v(xarr.xw5b11.qb) - v(xarr.xw5b11.q)) * (2 * v(data) - 1))
blost5_12 0 array_lost i = u((v(xarr.xw5b12.qb) - v(xarr.xw5b12.q)) * (2 * v(data) - 1))
blost5_13 0 array_lost i = u((v(xarr.xw5b13.qb) - v(xarr.xw5b13.q)) * (2 * v(data) - 1))
blost5_14 0 array_lost i = u((v(xarr.xw5b14.qb) - v(xarr.xw5b14.q)) * (2 * v(data) - 1))
blost5_15 0 array_lost i = u((v(xarr.xw5b15.qb) - v(xarr.xw5b15.q)) * (2 * v(data) - 1))
blost6_0 0 array_lost i = u((v(xarr.xw6b0.qb) - v(xarr.xw6b0.q)) * (2 * v(data) - 1))
blost6_1 0 array_lost i = u((v(xarr.xw6b1.qb) - v(xarr.xw6b1.q)) * (2 * v(data) - 1))
blost6_2 0 array_lost i = u((v(xarr.xw6b2.qb) - v(xarr.xw6b2.q)) * (2 * v(data) - 1))
blost6_3 0 array_lost i = u((v(xarr.xw6b3.qb) - v(xarr.xw6b3.q)) * (2 * v(data) - 1))
blost6_4 0 array_lost i = u((v(xarr.xw6b4.qb) - v(xarr.xw6b4.q)) * (2 * v(data) - 1))
blost6_5 0 array_lost i = u((v(xarr.xw6b5.qb) - v(xarr.xw6b5.q)) * (2 * v(data) - 1))
blost6_6 0 array_lost i = u((v(xarr.xw6b6.qb) - v(xarr.xw6b6.q)) * (2 * v(data) - 1))
blost6_7 0 array_lost i = u((v(xarr.xw6b7.qb) - v(xarr.xw6b7.q)) * (2 * v(data) - 1))
blost6_8 0 array_lost i = u((v(xarr.xw6b8.qb) - v(xarr.xw6b8.q)) * (2 * v(data) - 1))
blost6_9 0 array_lost i = u((v(xarr.xw6b9.qb) - v(xarr.xw6b9.q)) * (2 * v(data) - 1))
blost6_10 0 array_lost i = u((v(xarr.xw6b10.qb) - v(xarr.xw6b10.q)) * (2 * v(data) - 1))
blost6_11 0 array_lost i = u((v(xarr.xw6b11.qb) - v(xarr.xw6b11.q)) * (2 * v(data) - 1))
blost6_12 0 array_lost i = u((v(xarr.xw6b12.qb) - v(xarr.xw6b12.q)) * (2 * v(data) - 1))
blost6_13 0 array_lost i = u((v(xarr.xw6b13.qb) - v(xarr.xw6b13.q)) * (2 * v(data) - 1))
blost6_14 0 array_lost i = u((v(xarr.xw6b14.qb) - v(xarr.xw6b14.q)) * (2 * v(data) - 1))
blost6_15 0 array_lost i = u((v(xarr.xw6b15.qb) - v(xarr.xw6b15.q)) * (2 * v(data) - 1))
blost7_0 0 array_lost i = u((v(xarr.xw7b0.qb) - v(xarr.xw7b0.q)) * (2 * v(data) - 1))
blost7_1 0 array_lost i = u((v(xarr.xw7b1.qb) - v(xarr.xw7b1.q)) * (2 * v(data) - 1))
blost7_2 0 array_lost i = u((v(xarr.xw7b2.qb) - v(xarr.xw7b2.q)) * (2 * v(data) - 1))
blost7_3 0 array_lost i = u((v(xarr.xw7b3.qb) - v(xarr.xw7b3.q)) * (2 * v(data) - 1))
blost7_4 0 array_lost i = u((v(xarr.xw7b4.qb) - v(xarr.xw7b4.q)) * (2 * v(data) - 1))
blost7_5 0 array_lost i = u((v(xarr.xw7b5.qb) - v(xarr.xw7b5.q)) * (2 * v(data) - 1))
blost7_6 0 array_lost i = u((v(xarr.xw7b6.qb) - v(xarr.xw7b6.q)) * (2 * v(data) - 1))
blost7_7 0 array_lost i = u((v(xarr.xw7b7.qb) - v(xarr.xw7b7.q)) * (2 * v(data) - 1))
blost7_8 0 array_lost i = u((v(xarr.xw7b8.qb) - v(xarr.xw7b8.q)) * (2 * v(data) - 1))
blost7_9 0 array_lost i = u((v(xarr.xw7b9.qb) - v(xarr.xw7b9.q)) * (2 * v(data) - 1))
blost7_10 0 array_lost i = u((v(xarr.xw7b10.qb) - v(xarr.xw7b10.q)) * (2 * v(data) - 1))
blost7_11 0 array_lost i = u((v(xarr.xw7b11.qb) - v(xarr.xw7b11.q)) * (2 * v(data) - 1))
blost7_12 0 array_lost i = u((v(xarr.xw7b12.qb) - v(xarr.xw7b12.q)) * (2 * v(data) - 1))
blost7_13 0 array_lost i = u((v(xarr.xw7b13.qb) - v(xarr.xw7b13.q)) * (2 * v(data) - 1))
blost7_14 0 array_lost i = u((v(xarr.xw7b14.qb) - v(xarr.xw7b14.q)) * (2 * v(data) - 1))
blost7_15 0 array_lost i = u((v(xarr.xw7b15.qb) - v(xarr.xw7b15.q)) * (2 * v(data) - 1))
blost8_0 0 array_lost i = u((v(xarr.xw8b0.qb) - v(xarr.xw8b0.q)) * (2 * v(data) - 1))
blost8_1 0 array_lost i = u((v(xarr.xw8b1.qb) - v(xarr.xw8b1.q)) * (2 * v(data) - 1))
blost8_2 0 array_lost i = u((v(xarr.xw8b2.qb) - v(xarr.xw8b2.q)) * (2 * v(data) - 1))
blost8_3 0 array_lost i = u((v(xarr.xw8b3.qb) - v(xarr.xw8b3.q)) * (2 * v(data) - 1))
blost8_4 0 array_lost i = u((v(xarr.xw8b4.qb) - v(xarr.xw8b4.q)) * (2 * v(data) - 1))
blost8_5 0 array_lost i = u((v(xarr.xw8b5.qb) - v(xarr.xw8b5.q)) * (2 * v(data) - 1))
blost8_6 0 array_lost i = u((v(xarr.xw8b6.qb) - v(xarr.xw8b6.q)) * (2 * v(data) - 1))
blost8_7 0 array_lost i = u((v(xarr.xw8b7.qb) - v(xarr.xw8b7.q)) * (2 * v(data) - 1))
blost8_8 0 array_lost i = u((v(xarr.xw8b8.qb) - v(xarr.xw8b8.q)) * (2 * v(data) - 1))
blost8_9 0 array_lost i = u((v(xarr.xw8b9.qb) - v(xarr.xw8b9.q)) * (2 * v(data) - 1))
blost8_10 0 array_lost i = u((v(xarr.xw8b10.qb) - v(xarr.xw8b10.q)) * (2 * v(data) - 1))
blost8_11 0 array_lost i = u((v(xarr.xw8b11.qb) - v(xarr.xw8b11.q)) * (2 * v(data) - 1))
blost8_12 0 array_lost i = u((v(xarr.xw8b12.qb) - v(xarr.xw8b12.q)) * (2 * v(data) - 1))
blost8_13 0 array_lost i = u((v(xarr.xw8b13.qb) - v(xarr.xw8b13.q)) * (2 * v(data) - 1))
blost8_14 0 array_lost i = u((v(xarr.xw8b14.qb) - v(xarr.xw8b14.q)) * (2 * v(data) - 1))
blost8_15 0 array_lost i = u((v(xarr.xw8b15.qb) - v(xarr.xw8b15.q)) * (2 * v(data) - 1))
blost9_0 0 array_lost i = u((v(xarr.xw9b0.qb) - v(xarr.xw9b0.q)) * (2 * v(data) - 1))
blost9_1 0 array_lost i = u((v(xarr.xw9b1.qb) - v(xarr.xw9b1.q)) * (2 * v(data) - 1))
blost9_2 0 array_lost i = u((v(xarr.xw9b2.qb) - v(xarr.xw9b2.q)) * (2 * v(data) - 1))
blost9_3 0 array_lost i = u((v(xarr.xw9b3.qb) - v(xarr.xw9b3.q)) * (2 * v(data) - 1))
blost9_4 0 array_lost i = u((v(xarr.xw9b4.qb) - v(xarr.xw9b4.q)) * (2 * v(data) - 1))
blost9_5 0 array_lost i = u((v(xarr.xw9b5.qb) - v(xarr.xw9b5.q)) * (2 * v(data) - 1))
blost9_6 0 array_lost i = u((v(xarr.xw9b6.qb) - v(xarr.xw9b6.q)) * (2 * v(data) - 1))
blost9_7 0 array_lost i = u((v(xarr.xw9b7.qb) - v(xarr.xw9b7.q)) * (2 * v(data) - 1))
blost9_8 0 array_lost i = u((v(xarr.xw9b8.qb) - v(xarr.xw9b8.q)) * (2 * v(data) - 1))
blost9_9 0 array_lost i = u((v(xarr.xw9b9.qb) - v(xarr.xw9b9.q)) * (2 * v(data) - 1))
blost9_10 0 array_lost i = u((v(xarr.xw9b10.qb) - v(xarr.xw9b10.q)) * (2 * v(data) - 1))
blost9_11 0 array_lost i = u((v(xarr.xw9b11.qb) - v(xarr.xw9b11.q)) * (2 * v(data) - 1))
blost9_12 0 array_lost i = u((v(xarr.xw9b12.qb) - v(xarr.xw9b12.q)) * (2 * v(data) - 1))
blost9_13 0 array_lost i = u((v(xarr.xw9b13.qb) - v(xarr.xw9b13.q)) * (2 * v(data) - 1))
blost9_14 0 array_lost i = u((v(xarr.xw9b14.qb) - v(xarr.xw9b14.q)) * (2 * v(data) - 1))
blost9_15 0 array_lost i = u((v(xarr.xw9b15.qb) - v(xarr.xw9b15.q)) * (2 * v(data) - 1))
blost10_0 0 array_lost i = u((v(xarr.xw10b0.qb) - v(xarr.xw10b0.q)) * (2 * v(data) - 1))
blost10_1 0 array_lost i = u((v(xarr.xw10b1.qb) - v(xarr.xw10b1.q)) * (2 * v(data) - 1))
blost10_2 0 array_lost i = u((v(xarr.xw10b2.qb) - v(xarr.xw10b2.q)) * (2 * v(data) - 1))
blost10_3 0 array_lost i = u((v(xarr.xw10b3.qb) - v(xarr.xw10b3.q)) * (2 * v(data) - 1))
blost10_4 0 array_lost i = u((v(xarr.xw10b4.qb) - v(xarr.xw10b4.q)) * (2 * v(data) - 1))
blost10_5 0 array_lost i = u((v(xarr.xw10b5.qb) - v(xarr.xw10b5.q)) * (2 * v(data) - 1))
blost10_6 0 array_lost i = u((v(xarr.xw10b6.qb) - v(xarr.xw10b6.q)) * (2 * v(data) - 1))
blost10_7 0 array_lost i = u((v(xarr.xw10b7.qb) - v(xarr.xw10b7.q)) * (2 * v(data) - 1))
blost10_8 0 array_lost i = u((v(xarr.xw10b8.qb) - v(xarr.xw10b8.q)) * (2 * v(data) - 1))
blost10_9 0 array_lost i = u((v(xarr.xw10b9.qb) - v(xarr.xw10b9.q)) * (2 * v(data) - 1))
blost10_10 0 array_lost i = u((v(xarr.xw10b10.qb) - v(xarr.xw10b10.q)) * (2 * v(data) - 1))
blost10_11 0 array_lost i = u((v(xarr.xw10b11.qb) - v(xarr.xw10b11.q)) * (2 * v(data) - 1))
blost10_12 0 array_lost i = u((v(xarr.xw10b12.qb) - v(xarr.xw10b12.q)) * (2 * v(data) - 1))
blost10_13 0 array_lost i = u((v(xarr.xw10b13.qb) - v(xarr.xw10b13.q)) * (2 * v(data) - 1))
blost10_14 0 array_lost i = u((v(xarr.xw10b14.qb) - v(xarr.xw10b14.q)) * (2 * v(data) - 1))
blost10_15 0 array_lost i = u((v(xarr.xw10b15.qb) - v(xarr.xw10b15.q)) * (2 * v(data) - 1))
blost11_0 0 array_lost i = u((v(xarr.xw11b0.qb) - v(xarr.xw11b0.q)) * (2 * v(data) - 1))
blost11_1 0 array_lost i = u((v(xarr.xw11b1.qb) - v(xarr.xw11b1.q)) * (2 * v(data) - 1))
blost11_2 0 array_lost i = u((v(xarr.xw11b2.qb) - v(xarr.xw11b2.q)) * (2 * v(data) - 1))
blost11_3 0 array_lost i = u((v(xarr.xw11b3.qb) - v(xarr.xw11b3.q)) * (2 * v(data) - 1))
blost11_4 0 array_lost i = u((v(xarr.xw11b4.qb) - v(xarr.xw11b4.q)) * (2 * v(data) - 1))
blost11_5 0 array_lost i = u((v(xarr.xw11b5.qb) - v(xarr.xw11b5.q)) * (2 * v(data) - 1))
blost11_6 0 array_lost i = u((v(xarr.xw11b6.qb) - v(xarr.xw11b6.q)) * (2 * v(data) - 1))
blost11_7 0 array_lost i = u((v(xarr.xw11b7.qb) - v(xarr.xw11b7.q)) * (2 * v(data) - 1))
blost11_8 0 array_lost i = u((v(xarr.xw11b8.qb) - v(xarr.xw11b8.q)) * (2 * v(data) - 1))
blost11_9 0 array_lost i = u((v(xarr.xw11b9.qb) - v(xarr.xw11b9.q)) * (2 * v(data) - 1))
blost11_10 0 array_lost i = u((v(xarr.xw11b10.qb) - v(xarr.xw11b10.q)) * (2 * v(data) - 1))
blost11_11 0 array_lost i = u((v(xarr.xw11b11.qb) - v(xarr.xw11b11.q)) * (2 * v(data) - 1))
blost11_12 0 array_lost i = u((v(xarr.xw11b12.qb) - v(xarr.xw11b12.q)) * (2 * v(data) - 1))
blost11_13 0 array_lost i = u((v(xarr.xw11b13.qb) - v(xarr.xw11b13.q)) * (2 * v(data) - 1))
blost11_14 0 array_lost i = u((v(xarr.xw11b14.qb) - v(xarr.xw11b14.q)) * (2 * v(data) - 1))
blost11_15 0 array_lost i = u((v(xarr.xw11b15.qb) - v(xarr.xw11b15.q)) * (2 * v(data) - 1))
blost12_0 0 array_lost i = u((v(xarr.xw12b0.qb) - v(xarr.xw12b0.q)) * (2 * v(data) - 1))
blost12_1 0 array_lost i = u((v(xarr.xw12b1.qb) - v(xarr.xw12b1.q)) * (2 * v(data) - 1))
blost12_2 0 array_lost i = u((v(xarr.xw12b2.qb) - v(xarr.xw12b2.q)) * (2 * v(data) - 1))
blost12_3 0 array_lost i = u((v(xarr.xw12b3.qb) - v(xarr.xw12b3.q)) * (2 * v(data) - 1))
blost12_4 0 array_lost i = u((v(xarr.xw12b4.qb) - v(xarr.xw12b4.q)) * (2 * v(data) - 1))
blost12_5 0 array_lost i = u((v(xarr.xw12b5.qb) - v(xarr.xw12b5.q)) * (2 * v(data) - 1))
blost12_6 0 array_lost i = u((v(xarr.xw12b6.qb) - v(xarr.xw12b6.q)) * (2 * v(data) - 1))
blost12_7 0 array_lost i = u((v(xarr.xw12b7.qb) - v(xarr.xw12b7.q)) * (2 * v(data) - 1))
blost12_8 0 array_lost i = u((v(xarr.xw12b8.qb) - v(xarr.xw12b8.q)) * (2 * v(data) - 1))
blost12_9 0 array_lost i = u((v(xarr.xw12b9.qb) - v(xarr.xw12b9.q)) * (2 * v(data) - 1))
blost12_10 0 array_lost i = u((v(xarr.xw12b10.qb) - v(xarr.xw12b10.q)) * (2 * v(data) - 1))
blost12_11 0 array_lost i = u((v(xarr.xw12b11.qb) - v(xarr.xw12b11.q)) * (2 * v(data) - 1))
blost12_12 0 array_lost i = u((v(xarr.xw12b12.qb) - v(xarr.xw12b12.q)) * (2 * v(data) - 1))
blost12_13 0 array_lost i = u((v(xarr.xw12b13.qb) - v(xarr.xw12b13.q)) * (2 * v(data) - 1))
blost12_14 0 array_lost i = u((v(xarr.xw12b14.qb) - v(xarr.xw12b14.q)) * (2 * v(data) - 1))
blost12_15 0 array_lost i = u((v(xarr.xw12b15.qb) - v(xarr.xw12b15.q)) * (2 * v(data) - 1))
blost13_0 0 array_lost i = u((v(xarr.xw13b0.qb) - v(xarr.xw13b0.q)) * (2 * v(data) - 1))
blost13_1 0 array_lost i = u((v(xarr.xw13b1.qb) - v(xarr.xw13b1.q)) * (2 * v(data) - 1))
blost13_2 0 array_lost i = u((v(xarr.xw13b2.qb) - v(xarr.xw13b2.q)) * (2 * v(data) - 1))
blost13_3 0 array_lost i = u((v(xarr.xw13b3.qb) - v(xarr.xw13b3.q)) * (2 * v(data) - 1))
blost13_4 0 array_lost i = u((v(xarr.xw13b4.qb) - v(xarr.xw13b4.q)) * (2 * v(data) - 1))
blost13_5 0 array_lost i = u((v(xarr.xw13b5.qb) - v(xarr.xw13b5.q)) * (2 * v(data) - 1))
blost13_6 0 array_lost i = u((v(xarr.xw13b6.qb) - v(xarr.xw13b6.q)) * (2 * v(data) - 1))
blost13_7 0 array_lost i = u((v(xarr.xw13b7.qb) - v(xarr.xw13b7.q)) * (2 * v(data) - 1))
blost13_8 0 array_lost i = u((v(xarr.xw13b8.qb) - v(xarr.xw13b8.q)) * (2 * v(data) - 1))
blost13_9 0 array_lost i = u((v(xarr.xw13b9.qb) - v(xarr.xw13b9.q)) * (2 * v(data) - 1))
blost13_10 0 array_lost i = u((v(xarr.xw13b10.qb) - v(xarr.xw13b10.q)) * (2 * v(data) - 1))
blost13_11 0 array_lost i = u((v(xarr.xw13b11.qb) - v(xarr.xw13b11.q)) * (2 * v(data) - 1))
blost13_12 0 array_lost i = u((v(xarr.xw13b12.qb) - v(xarr.xw13b12.q)) * (2 * v(data) - 1))
blost13_13 0 array_lost i = u((v(xarr.xw13b13.qb) - v(xarr.xw13b13.q)) * (2 * v(data) - 1))
blost13_14 0 array_lost i = u((v(xarr.xw13b14.qb) - v(xarr.xw13b14.q)) * (2 * v(data) - 1))
blost13_15 0 array_lost i = u((v(xarr.xw13b15.qb) - v(xarr.xw13b15.q)) * (2 * v(data) - 1))
blost14_0 0 array_lost i = u((v(xarr.xw14b0.qb) - v(xarr.xw14b0.q)) * (2 * v(data) - 1))
blost14_1 0 array_lost i = u((v(xarr.xw14b1.qb) - v(xarr.xw14b1.q)) * (2 * v(data) - 1))
blost14_2 0 array_lost i = u((v(xarr.xw14b2.qb) - v(xarr.xw14b2.q)) * (2 * v(data) - 1))
blost14_3 0 array_lost i = u((v(xarr.xw14b3.qb) - v(xarr.xw14b3.q)) * (2 * v(data) - 1))
blost14_4 0 array_lost i = u((v(xarr.xw14b4.qb) - v(xarr.xw14b4.q)) * (2 * v(data) - 1))
blost14_5 0 array_lost i = u((v(xarr.xw14b5.qb) - v(xarr.xw14b5.q)) * (2 * v(data) - 1))
blost14_6 0 array_lost i = u((v(xarr.xw14b6.qb) - v(xarr.xw14b6.q)) * (2 * v(data) - 1))
blost14_7 0 array_lost i = u((v(xarr.xw14b7.qb) - v(xarr.xw14b7.q)) * (2 * v(data) - 1))
blost14_8 0 array_lost i = u((v(xarr.xw14b8.qb) - v(xarr.xw14b8.q)) * (2 * v(data) - 1))
blost14_9 0 array_lost i = u((v(xarr.xw14b9.qb) - v(xarr.xw14b9.q)) * (2 * v(data) - 1))
blost14_10 0 array_lost i = u((v(xarr.xw14b10.qb) - v(xarr.xw14b10.q)) * (2 * v(data) - 1))
blost14_11 0 array_lost i = u((v(xarr.xw14b11.qb) - v(xarr.xw14b11.q)) * (2 * v(data) - 1))
blost14_12 0 array_lost i = u((v(xarr.xw14b12.qb) - v(xarr.xw14b12.q)) * (2 * v(data) - 1))
blost14_13 0 array_lost i = u((v(xarr.xw14b13.qb) - v(xarr.xw14b13.q)) * (2 * v(data) - 1))
blost14_14 0 array_lost i = u((v(xarr.xw14b14.qb) - v(xarr.xw14b14.q)) * (2 * v(data) - 1))
blost14_15 0 array_lost i = u((v(xarr.xw14b15.qb) - v(xarr.xw14b15.q)) * (2 * v(data) - 1))
blost15_0 0 array_lost i = u((v(xarr.xw15b0.qb) - v(xarr.xw15b0.q)) * (2 * v(data) - 1))
blost15_1 0 array_lost i = u((v(xarr.xw15b1.qb) - v(xarr.xw15b1.q)) * (2 * v(data) - 1))
blost15_2 0 array_lost i = u((v(xarr.xw15b2.qb) - v(xarr.xw15b2.q)) * (2 * v(data) - 1))
blost15_3 0 array_lost i = u((v(xarr.xw15b3.qb) - v(xarr.xw15b3.q)) * (2 * v(data) - 1))
blost15_4 0 array_lost i = u((v(xarr.xw15b4.qb) - v(xarr.xw15b4.q)) * (2 * v(data) - 1))
blost15_5 0 array_lost i = u((v(xarr.xw15b5.qb) - v(xarr.xw15b5.q)) * (2 * v(data) - 1))
blost15_6 0 array_lost i = u((v(xarr.xw15b6.qb) - v(xarr.xw15b6.q)) * (2 * v(data) - 1))
blost15_7 0 array_lost i = u((v(xarr.xw15b7.qb) - v(xarr.xw15b7.q)) * (2 * v(data) - 1))
blost15_8 0 array_lost i = u((v(xarr.xw15b8.qb) - v(xarr.xw15b8.q)) * (2 * v(data) - 1))
blost15_9 0 array_lost i = u((v(xarr.xw15b9.qb) - v(xarr.xw15b9.q)) * (2 * v(data) - 1))
blost15_10 0 array_lost i = u((v(xarr.xw15b10.qb) - v(xarr.xw15b10.q)) * (2 * v(data) - 1))
blost15_11 0 array_lost i = u((v(xarr.xw15b11.qb) - v(xarr.xw15b11.q)) * (2 * v(data) - 1))
blost15_12 0 array_lost i = u((v(xarr.xw15b12.qb) - v(xarr.xw15b12.q)) * (2 * v(data) - 1))
blost15_13 0 array_lost i = u((v(xarr.xw15b13.qb) - v(xarr.xw15b13.q)) * (2 * v(data) - 1))
blost15_14 0 array_lost i = u((v(xarr.xw15b14.qb) - v(xarr.xw15b14.q)) * (2 * v(data) - 1))
blost15_15 0 array_lost i = u((v(xarr.xw15b15.qb) - v(xarr.xw15b15.q)) * (2 * v(data) - 1))
bcanary0 0 canary_lost i = u(v(xarr.xcanary0.qb) - v(xarr.xcanary0.q))
bcanary1 0 canary_lost i = u(v(xarr.xcanary1.qb) - v(xarr.xcanary1.q))
bcanary2 0 canary_lost i = u(v(xarr.xcanary2.qb) - v(xarr.xcanary2.q))
bcanary3 0 canary_lost i = u(v(xarr.xcanary3.qb) - v(xarr.xcanary3.q))
bcanary4 0 canary_lost i = u(v(xarr.xcanary4.qb) - v(xarr.xcanary4.q))
bcanary5 0 canary_lost i = u(v(xarr.xcanary5.qb) - v(xarr.xcanary5.q))
bcanary6 0 canary_lost i = u(v(xarr.xcanary6.qb) - v(xarr.xcanary6.q))
bcanary7 0 canary_lost i = u(v(xarr.xcanary7.qb) - v(xarr.xcanary7.q))
bcanary8 0 canary_lost i = u(v(xarr.xcanary8.qb) - v(xarr.xcanary8.q))
bcanary9 0 canary_lost i = u(v(xarr.xcanary9.qb) - v(xarr.xcanary9.q))
bcanary10 0 canary_lost i = u(v(xarr.xcanary10.qb) - v(xarr.xcanary10.q))
bcanary11 0 canary_lost i = u(v(xarr.xcanary11.qb) - v(xarr.xcanary11.q))
bcanary12 0 canary_lost i = u(v(xarr.xcanary12.qb) - v(xarr.xcanary12.q))
bcanary13 0 canary_lost i = u(v(xarr.xcanary13.qb) - v(xarr.xcanary13.q))
bcanary14 0 canary_lost i = u(v(xarr.xcanary14.qb) - v(xarr.xcanary14.q))
bcanary15 0 canary_lost i = u(v(xarr.xcanary15.qb) - v(xarr.xcanary15.q))
rarray_lost array_lost 0 1
rcanary_lost canary_lost 0 1

* A canary that never fails reports 0 V, and a latch lost at the very start
* reports the starting voltage, so both fail the margin.
.control
* Gear integration, because trapezoidal ringing after the long ramp steps
* upset idle latches whenever a canary flipped. Sparse 1.3 replaces KLU,
* which takes minutes per ramp on this deck.
set num_threads=1
option noinit method=gear sparse
save vddar array_lost canary_lost
let cell_drv = 0 * vector(2)
let canary_first = 0 * vector(8)
let ti = 0
foreach tc 0 70
  option temp=$tc

  * CANARIES AT EVERY SKEW SETTING
  alter vsel_en dc=1
  alter vdata dc=1
  alter @vddar[pwl] = [ 0 0.95 0.5u 0.95 0.5m 0.75 48.3m 0.2 ]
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

  * ARRAY, BOTH STORED VALUES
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

* FIGURES
* Calibration and sleep may happen at different temperatures, so each setting
* is judged by its lower canary voltage against the higher cell voltage.
let drv_high = vecmax(cell_drv)
let canary_low = 0 * vector(4)
foreach skew 0 1 2 3
  let canary_low[$skew] = canary_first[$skew]
  if canary_first[4 + $skew] < canary_low[$skew]
    let canary_low[$skew] = canary_first[4 + $skew]
  end
end
let drv_cell_mv = 1000 * drv_high
let drv_cold_mv = 1000 * cell_drv[0]
let drv_hot_mv = 1000 * cell_drv[1]
let canary_top_mv = 1000 * vecmax(canary_first)
let margin_default_mv = 1000 * (canary_low[1] - drv_high)
let margin_mv = 1000 * (vecmin(canary_low) - drv_high)
echo "drv_cell_mv = $&drv_cell_mv"
echo "drv_cold_mv = $&drv_cold_mv"
echo "drv_hot_mv = $&drv_hot_mv"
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
echo "canary_top_mv = $&canary_top_mv"
echo "margin_default_mv = $&margin_default_mv"
echo "margin_mv = $&margin_mv"
.endc

.end
