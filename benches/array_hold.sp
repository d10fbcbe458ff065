* array_hold: a checkerboard held in the array at the DAC's lowest level, 0.30 V

.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../cells/array.spice

.param hold = 0.30

* SUPPLIES
* VDDAR is at VDD for the writes, falls to the hold level over 2 us, stays there 2 us and returns. A faster fall
* leaves the high nodes some millivolts above VDDAR at the end of the hold.
vdd vdd 0 {vdd}
* The return has a point every 10 ns. With breakpoints only at its ends, ngspice crossed it in a few 50 ns
* steps and flipped cells that hold when the step is held to 2 ns.
vddar vddar 0 pwl(0 {vdd} 0.2u {vdd} 2.2u {hold} 4.2u {hold}
+ 4.21u {hold + (vdd - hold) * 0.05} 4.22u {hold + (vdd - hold) * 0.10} 4.23u {hold + (vdd - hold) * 0.15} 4.24u {hold + (vdd - hold) * 0.20} 4.25u {hold + (vdd - hold) * 0.25} 4.26u {hold + (vdd - hold) * 0.30} 4.27u {hold + (vdd - hold) * 0.35} 4.28u {hold + (vdd - hold) * 0.40} 4.29u {hold + (vdd - hold) * 0.45} 4.30u {hold + (vdd - hold) * 0.50} 4.31u {hold + (vdd - hold) * 0.55} 4.32u {hold + (vdd - hold) * 0.60} 4.33u {hold + (vdd - hold) * 0.65} 4.34u {hold + (vdd - hold) * 0.70} 4.35u {hold + (vdd - hold) * 0.75} 4.36u {hold + (vdd - hold) * 0.80} 4.37u {hold + (vdd - hold) * 0.85} 4.38u {hold + (vdd - hold) * 0.90} 4.39u {hold + (vdd - hold) * 0.95}
+ 4.4u {vdd} 4.5u {vdd})

* WRITES
* Even words take bit pattern 0101... (bit 0 high) from 10 ns to 30 ns, odd words the inverse from 50 ns to
* 70 ns. Afterwards every bit line follows VDDAR through its resistor, as when precharged.
vphase phase 0 pwl(0 0 40n 0 40.1n 1)
vwrite write 0 pwl(0 1 85n 1 85.1n 0)
bbl_even bl_even 0 v = v(vddar) * (1 - v(write) * v(phase))
bblb_even blb_even 0 v = v(vddar) * (1 - v(write) * (1 - v(phase)))
bbl_odd bl_odd 0 v = v(vddar) * (1 - v(write) * (1 - v(phase)))
bblb_odd blb_odd 0 v = v(vddar) * (1 - v(write) * v(phase))
vwl_even wl_even 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
vwl_odd wl_odd 0 pwl(0 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0)
vlow low 0 0

* ARRAY
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd wl_even wl_odd
+ low vddar 0 vdd low low low vdd array
rbl0 bl_even bl0 1k
rblb0 blb_even blb0 1k
rbl1 bl_odd bl1 1k
rblb1 blb_odd blb1 1k
rbl2 bl_even bl2 1k
rblb2 blb_even blb2 1k
rbl3 bl_odd bl3 1k
rblb3 blb_odd blb3 1k
rbl4 bl_even bl4 1k
rblb4 blb_even blb4 1k
rbl5 bl_odd bl5 1k
rblb5 blb_odd blb5 1k
rbl6 bl_even bl6 1k
rblb6 blb_even blb6 1k
rbl7 bl_odd bl7 1k
rblb7 blb_odd blb7 1k
rbl8 bl_even bl8 1k
rblb8 blb_even blb8 1k
rbl9 bl_odd bl9 1k
rblb9 blb_odd blb9 1k
rbl10 bl_even bl10 1k
rblb10 blb_even blb10 1k
rbl11 bl_odd bl11 1k
rblb11 blb_odd blb11 1k
rbl12 bl_even bl12 1k
rblb12 blb_even blb12 1k
rbl13 bl_odd bl13 1k
rblb13 blb_odd blb13 1k
rbl14 bl_even bl14 1k
rblb14 blb_even blb14 1k
rbl15 bl_odd bl15 1k
rblb15 blb_odd blb15 1k

* CELL MARGINS
* Each node is the cell's differential in the direction written, positive while the cell holds.
bm0_0 m0_0 0 v = v(xarr.xw0b0.q) - v(xarr.xw0b0.qb)
bm0_1 m0_1 0 v = v(xarr.xw0b1.qb) - v(xarr.xw0b1.q)
bm0_2 m0_2 0 v = v(xarr.xw0b2.q) - v(xarr.xw0b2.qb)
bm0_3 m0_3 0 v = v(xarr.xw0b3.qb) - v(xarr.xw0b3.q)
bm0_4 m0_4 0 v = v(xarr.xw0b4.q) - v(xarr.xw0b4.qb)
bm0_5 m0_5 0 v = v(xarr.xw0b5.qb) - v(xarr.xw0b5.q)
bm0_6 m0_6 0 v = v(xarr.xw0b6.q) - v(xarr.xw0b6.qb)
bm0_7 m0_7 0 v = v(xarr.xw0b7.qb) - v(xarr.xw0b7.q)
bm0_8 m0_8 0 v = v(xarr.xw0b8.q) - v(xarr.xw0b8.qb)
bm0_9 m0_9 0 v = v(xarr.xw0b9.qb) - v(xarr.xw0b9.q)
bm0_10 m0_10 0 v = v(xarr.xw0b10.q) - v(xarr.xw0b10.qb)
bm0_11 m0_11 0 v = v(xarr.xw0b11.qb) - v(xarr.xw0b11.q)
bm0_12 m0_12 0 v = v(xarr.xw0b12.q) - v(xarr.xw0b12.qb)
bm0_13 m0_13 0 v = v(xarr.xw0b13.qb) - v(xarr.xw0b13.q)
bm0_14 m0_14 0 v = v(xarr.xw0b14.q) - v(xarr.xw0b14.qb)
bm0_15 m0_15 0 v = v(xarr.xw0b15.qb) - v(xarr.xw0b15.q)
bm1_0 m1_0 0 v = v(xarr.xw1b0.qb) - v(xarr.xw1b0.q)
bm1_1 m1_1 0 v = v(xarr.xw1b1.q) - v(xarr.xw1b1.qb)
bm1_2 m1_2 0 v = v(xarr.xw1b2.qb) - v(xarr.xw1b2.q)
bm1_3 m1_3 0 v = v(xarr.xw1b3.q) - v(xarr.xw1b3.qb)
bm1_4 m1_4 0 v = v(xarr.xw1b4.qb) - v(xarr.xw1b4.q)
bm1_5 m1_5 0 v = v(xarr.xw1b5.q) - v(xarr.xw1b5.qb)
bm1_6 m1_6 0 v = v(xarr.xw1b6.qb) - v(xarr.xw1b6.q)
bm1_7 m1_7 0 v = v(xarr.xw1b7.q) - v(xarr.xw1b7.qb)
bm1_8 m1_8 0 v = v(xarr.xw1b8.qb) - v(xarr.xw1b8.q)
bm1_9 m1_9 0 v = v(xarr.xw1b9.q) - v(xarr.xw1b9.qb)
bm1_10 m1_10 0 v = v(xarr.xw1b10.qb) - v(xarr.xw1b10.q)
bm1_11 m1_11 0 v = v(xarr.xw1b11.q) - v(xarr.xw1b11.qb)
bm1_12 m1_12 0 v = v(xarr.xw1b12.qb) - v(xarr.xw1b12.q)
bm1_13 m1_13 0 v = v(xarr.xw1b13.q) - v(xarr.xw1b13.qb)
bm1_14 m1_14 0 v = v(xarr.xw1b14.qb) - v(xarr.xw1b14.q)
bm1_15 m1_15 0 v = v(xarr.xw1b15.q) - v(xarr.xw1b15.qb)
bm2_0 m2_0 0 v = v(xarr.xw2b0.q) - v(xarr.xw2b0.qb)
bm2_1 m2_1 0 v = v(xarr.xw2b1.qb) - v(xarr.xw2b1.q)
bm2_2 m2_2 0 v = v(xarr.xw2b2.q) - v(xarr.xw2b2.qb)
bm2_3 m2_3 0 v = v(xarr.xw2b3.qb) - v(xarr.xw2b3.q)
bm2_4 m2_4 0 v = v(xarr.xw2b4.q) - v(xarr.xw2b4.qb)
bm2_5 m2_5 0 v = v(xarr.xw2b5.qb) - v(xarr.xw2b5.q)
bm2_6 m2_6 0 v = v(xarr.xw2b6.q) - v(xarr.xw2b6.qb)
bm2_7 m2_7 0 v = v(xarr.xw2b7.qb) - v(xarr.xw2b7.q)
bm2_8 m2_8 0 v = v(xarr.xw2b8.q) - v(xarr.xw2b8.qb)
bm2_9 m2_9 0 v = v(xarr.xw2b9.qb) - v(xarr.xw2b9.q)
bm2_10 m2_10 0 v = v(xarr.xw2b10.q) - v(xarr.xw2b10.qb)
bm2_11 m2_11 0 v = v(xarr.xw2b11.qb) - v(xarr.xw2b11.q)
bm2_12 m2_12 0 v = v(xarr.xw2b12.q) - v(xarr.xw2b12.qb)
bm2_13 m2_13 0 v = v(xarr.xw2b13.qb) - v(xarr.xw2b13.q)
bm2_14 m2_14 0 v = v(xarr.xw2b14.q) - v(xarr.xw2b14.qb)
bm2_15 m2_15 0 v = v(xarr.xw2b15.qb) - v(xarr.xw2b15.q)
bm3_0 m3_0 0 v = v(xarr.xw3b0.qb) - v(xarr.xw3b0.q)
bm3_1 m3_1 0 v = v(xarr.xw3b1.q) - v(xarr.xw3b1.qb)
bm3_2 m3_2 0 v = v(xarr.xw3b2.qb) - v(xarr.xw3b2.q)
bm3_3 m3_3 0 v = v(xarr.xw3b3.q) - v(xarr.xw3b3.qb)
bm3_4 m3_4 0 v = v(xarr.xw3b4.qb) - v(xarr.xw3b4.q)
bm3_5 m3_5 0 v = v(xarr.xw3b5.q) - v(xarr.xw3b5.qb)
bm3_6 m3_6 0 v = v(xarr.xw3b6.qb) - v(xarr.xw3b6.q)
bm3_7 m3_7 0 v = v(xarr.xw3b7.q) - v(xarr.xw3b7.qb)
bm3_8 m3_8 0 v = v(xarr.xw3b8.qb) - v(xarr.xw3b8.q)
bm3_9 m3_9 0 v = v(xarr.xw3b9.q) - v(xarr.xw3b9.qb)
bm3_10 m3_10 0 v = v(xarr.xw3b10.qb) - v(xarr.xw3b10.q)
bm3_11 m3_11 0 v = v(xarr.xw3b11.q) - v(xarr.xw3b11.qb)
bm3_12 m3_12 0 v = v(xarr.xw3b12.qb) - v(xarr.xw3b12.q)
bm3_13 m3_13 0 v = v(xarr.xw3b13.q) - v(xarr.xw3b13.qb)
bm3_14 m3_14 0 v = v(xarr.xw3b14.qb) - v(xarr.xw3b14.q)
bm3_15 m3_15 0 v = v(xarr.xw3b15.q) - v(xarr.xw3b15.qb)
bm4_0 m4_0 0 v = v(xarr.xw4b0.q) - v(xarr.xw4b0.qb)
bm4_1 m4_1 0 v = v(xarr.xw4b1.qb) - v(xarr.xw4b1.q)
bm4_2 m4_2 0 v = v(xarr.xw4b2.q) - v(xarr.xw4b2.qb)
bm4_3 m4_3 0 v = v(xarr.xw4b3.qb) - v(xarr.xw4b3.q)
bm4_4 m4_4 0 v = v(xarr.xw4b4.q) - v(xarr.xw4b4.qb)
bm4_5 m4_5 0 v = v(xarr.xw4b5.qb) - v(xarr.xw4b5.q)
bm4_6 m4_6 0 v = v(xarr.xw4b6.q) - v(xarr.xw4b6.qb)
bm4_7 m4_7 0 v = v(xarr.xw4b7.qb) - v(xarr.xw4b7.q)
bm4_8 m4_8 0 v = v(xarr.xw4b8.q) - v(xarr.xw4b8.qb)
bm4_9 m4_9 0 v = v(xarr.xw4b9.qb) - v(xarr.xw4b9.q)
bm4_10 m4_10 0 v = v(xarr.xw4b10.q) - v(xarr.xw4b10.qb)
bm4_11 m4_11 0 v = v(xarr.xw4b11.qb) - v(xarr.xw4b11.q)
bm4_12 m4_12 0 v = v(xarr.xw4b12.q) - v(xarr.xw4b12.qb)
bm4_13 m4_13 0 v = v(xarr.xw4b13.qb) - v(xarr.xw4b13.q)
bm4_14 m4_14 0 v = v(xarr.xw4b14.q) - v(xarr.xw4b14.qb)
bm4_15 m4_15 0 v = v(xarr.xw4b15.qb) - v(xarr.xw4b15.q)
bm5_0 m5_0 0 v = v(xarr.xw5b0.qb) - v(xarr.xw5b0.q)
bm5_1 m5_1 0 v = v(xarr.xw5b1.q) - v(xarr.xw5b1.qb)
bm5_2 m5_2 0 v = v(xarr.xw5b2.qb) - v(xarr.xw5b2.q)
bm5_3 m5_3 0 v = v(xarr.xw5b3.q) - v(xarr.xw5b3.qb)
bm5_4 m5_4 0 v = v(xarr.xw5b4.qb) - v(xarr.xw5b4.q)
bm5_5 m5_5 0 v = v(xarr.xw5b5.q) - v(xarr.xw5b5.qb)
bm5_6 m5_6 0 v = v(xarr.xw5b6.qb) - v(xarr.xw5b6.q)
bm5_7 m5_7 0 v = v(xarr.xw5b7.q) - v(xarr.xw5b7.qb)
bm5_8 m5_8 0 v = v(xarr.xw5b8.qb) - v(xarr.xw5b8.q)
bm5_9 m5_9 0 v = v(xarr.xw5b9.q) - v(xarr.xw5b9.qb)
bm5_10 m5_10 0 v = v(xarr.xw5b10.qb) - v(xarr.xw5b10.q)
bm5_11 m5_11 0 v = v(xarr.xw5b11.q) - v(xarr.xw5b11.qb)
bm5_12 m5_12 0 v = v(xarr.xw5b12.qb) - v(xarr.xw5b12.q)
bm5_13 m5_13 0 v = v(xarr.xw5b13.q) - v(xarr.xw5b13.qb)
bm5_14 m5_14 0 v = v(xarr.xw5b14.qb) - v(xarr.xw5b14.q)
bm5_15 m5_15 0 v = v(xarr.xw5b15.q) - v(xarr.xw5b15.qb)
bm6_0 m6_0 0 v = v(xarr.xw6b0.q) - v(xarr.xw6b0.qb)
bm6_1 m6_1 0 v = v(xarr.xw6b1.qb) - v(xarr.xw6b1.q)
bm6_2 m6_2 0 v = v(xarr.xw6b2.q) - v(xarr.xw6b2.qb)
bm6_3 m6_3 0 v = v(xarr.xw6b3.qb) - v(xarr.xw6b3.q)
bm6_4 m6_4 0 v = v(xarr.xw6b4.q) - v(xarr.xw6b4.qb)
bm6_5 m6_5 0 v = v(xarr.xw6b5.qb) - v(xarr.xw6b5.q)
bm6_6 m6_6 0 v = v(xarr.xw6b6.q) - v(xarr.xw6b6.qb)
bm6_7 m6_7 0 v = v(xarr.xw6b7.qb) - v(xarr.xw6b7.q)
bm6_8 m6_8 0 v = v(xarr.xw6b8.q) - v(xarr.xw6b8.qb)
bm6_9 m6_9 0 v = v(xarr.xw6b9.qb) - v(xarr.xw6b9.q)
bm6_10 m6_10 0 v = v(xarr.xw6b10.q) - v(xarr.xw6b10.qb)
bm6_11 m6_11 0 v = v(xarr.xw6b11.qb) - v(xarr.xw6b11.q)
bm6_12 m6_12 0 v = v(xarr.xw6b12.q) - v(xarr.xw6b12.qb)
bm6_13 m6_13 0 v = v(xarr.xw6b13.qb) - v(xarr.xw6b13.q)
bm6_14 m6_14 0 v = v(xarr.xw6b14.q) - v(xarr.xw6b14.qb)
bm6_15 m6_15 0 v = v(xarr.xw6b15.qb) - v(xarr.xw6b15.q)
bm7_0 m7_0 0 v = v(xarr.xw7b0.qb) - v(xarr.xw7b0.q)
bm7_1 m7_1 0 v = v(xarr.xw7b1.q) - v(xarr.xw7b1.qb)
bm7_2 m7_2 0 v = v(xarr.xw7b2.qb) - v(xarr.xw7b2.q)
bm7_3 m7_3 0 v = v(xarr.xw7b3.q) - v(xarr.xw7b3.qb)
bm7_4 m7_4 0 v = v(xarr.xw7b4.qb) - v(xarr.xw7b4.q)
bm7_5 m7_5 0 v = v(xarr.xw7b5.q) - v(xarr.xw7b5.qb)
bm7_6 m7_6 0 v = v(xarr.xw7b6.qb) - v(xarr.xw7b6.q)
bm7_7 m7_7 0 v = v(xarr.xw7b7.q) - v(xarr.xw7b7.qb)
bm7_8 m7_8 0 v = v(xarr.xw7b8.qb) - v(xarr.xw7b8.q)
bm7_9 m7_9 0 v = v(xarr.xw7b9.q) - v(xarr.xw7b9.qb)
bm7_10 m7_10 0 v = v(xarr.xw7b10.qb) - v(xarr.xw7b10.q)
bm7_11 m7_11 0 v = v(xarr.xw7b11.q) - v(xarr.xw7b11.qb)
bm7_12 m7_12 0 v = v(xarr.xw7b12.qb) - v(xarr.xw7b12.q)
bm7_13 m7_13 0 v = v(xarr.xw7b13.q) - v(xarr.xw7b13.qb)
bm7_14 m7_14 0 v = v(xarr.xw7b14.qb) - v(xarr.xw7b14.q)
bm7_15 m7_15 0 v = v(xarr.xw7b15.q) - v(xarr.xw7b15.qb)
bm8_0 m8_0 0 v = v(xarr.xw8b0.q) - v(xarr.xw8b0.qb)
bm8_1 m8_1 0 v = v(xarr.xw8b1.qb) - v(xarr.xw8b1.q)
bm8_2 m8_2 0 v = v(xarr.xw8b2.q) - v(xarr.xw8b2.qb)
bm8_3 m8_3 0 v = v(xarr.xw8b3.qb) - v(xarr.xw8b3.q)
bm8_4 m8_4 0 v = v(xarr.xw8b4.q) - v(xarr.xw8b4.qb)
bm8_5 m8_5 0 v = v(xarr.xw8b5.qb) - v(xarr.xw8b5.q)
bm8_6 m8_6 0 v = v(xarr.xw8b6.q) - v(xarr.xw8b6.qb)
bm8_7 m8_7 0 v = v(xarr.xw8b7.qb) - v(xarr.xw8b7.q)
bm8_8 m8_8 0 v = v(xarr.xw8b8.q) - v(xarr.xw8b8.qb)
bm8_9 m8_9 0 v = v(xarr.xw8b9.qb) - v(xarr.xw8b9.q)
bm8_10 m8_10 0 v = v(xarr.xw8b10.q) - v(xarr.xw8b10.qb)
bm8_11 m8_11 0 v = v(xarr.xw8b11.qb) - v(xarr.xw8b11.q)
bm8_12 m8_12 0 v = v(xarr.xw8b12.q) - v(xarr.xw8b12.qb)
bm8_13 m8_13 0 v = v(xarr.xw8b13.qb) - v(xarr.xw8b13.q)
bm8_14 m8_14 0 v = v(xarr.xw8b14.q) - v(xarr.xw8b14.qb)
bm8_15 m8_15 0 v = v(xarr.xw8b15.qb) - v(xarr.xw8b15.q)
bm9_0 m9_0 0 v = v(xarr.xw9b0.qb) - v(xarr.xw9b0.q)
bm9_1 m9_1 0 v = v(xarr.xw9b1.q) - v(xarr.xw9b1.qb)
bm9_2 m9_2 0 v = v(xarr.xw9b2.qb) - v(xarr.xw9b2.q)
bm9_3 m9_3 0 v = v(xarr.xw9b3.q) - v(xarr.xw9b3.qb)
bm9_4 m9_4 0 v = v(xarr.xw9b4.qb) - v(xarr.xw9b4.q)
bm9_5 m9_5 0 v = v(xarr.xw9b5.q) - v(xarr.xw9b5.qb)
bm9_6 m9_6 0 v = v(xarr.xw9b6.qb) - v(xarr.xw9b6.q)
bm9_7 m9_7 0 v = v(xarr.xw9b7.q) - v(xarr.xw9b7.qb)
bm9_8 m9_8 0 v = v(xarr.xw9b8.qb) - v(xarr.xw9b8.q)
bm9_9 m9_9 0 v = v(xarr.xw9b9.q) - v(xarr.xw9b9.qb)
bm9_10 m9_10 0 v = v(xarr.xw9b10.qb) - v(xarr.xw9b10.q)
bm9_11 m9_11 0 v = v(xarr.xw9b11.q) - v(xarr.xw9b11.qb)
bm9_12 m9_12 0 v = v(xarr.xw9b12.qb) - v(xarr.xw9b12.q)
bm9_13 m9_13 0 v = v(xarr.xw9b13.q) - v(xarr.xw9b13.qb)
bm9_14 m9_14 0 v = v(xarr.xw9b14.qb) - v(xarr.xw9b14.q)
bm9_15 m9_15 0 v = v(xarr.xw9b15.q) - v(xarr.xw9b15.qb)
bm10_0 m10_0 0 v = v(xarr.xw10b0.q) - v(xarr.xw10b0.qb)
bm10_1 m10_1 0 v = v(xarr.xw10b1.qb) - v(xarr.xw10b1.q)
bm10_2 m10_2 0 v = v(xarr.xw10b2.q) - v(xarr.xw10b2.qb)
bm10_3 m10_3 0 v = v(xarr.xw10b3.qb) - v(xarr.xw10b3.q)
bm10_4 m10_4 0 v = v(xarr.xw10b4.q) - v(xarr.xw10b4.qb)
bm10_5 m10_5 0 v = v(xarr.xw10b5.qb) - v(xarr.xw10b5.q)
bm10_6 m10_6 0 v = v(xarr.xw10b6.q) - v(xarr.xw10b6.qb)
bm10_7 m10_7 0 v = v(xarr.xw10b7.qb) - v(xarr.xw10b7.q)
bm10_8 m10_8 0 v = v(xarr.xw10b8.q) - v(xarr.xw10b8.qb)
bm10_9 m10_9 0 v = v(xarr.xw10b9.qb) - v(xarr.xw10b9.q)
bm10_10 m10_10 0 v = v(xarr.xw10b10.q) - v(xarr.xw10b10.qb)
bm10_11 m10_11 0 v = v(xarr.xw10b11.qb) - v(xarr.xw10b11.q)
bm10_12 m10_12 0 v = v(xarr.xw10b12.q) - v(xarr.xw10b12.qb)
bm10_13 m10_13 0 v = v(xarr.xw10b13.qb) - v(xarr.xw10b13.q)
bm10_14 m10_14 0 v = v(xarr.xw10b14.q) - v(xarr.xw10b14.qb)
bm10_15 m10_15 0 v = v(xarr.xw10b15.qb) - v(xarr.xw10b15.q)
bm11_0 m11_0 0 v = v(xarr.xw11b0.qb) - v(xarr.xw11b0.q)
bm11_1 m11_1 0 v = v(xarr.xw11b1.q) - v(xarr.xw11b1.qb)
bm11_2 m11_2 0 v = v(xarr.xw11b2.qb) - v(xarr.xw11b2.q)
bm11_3 m11_3 0 v = v(xarr.xw11b3.q) - v(xarr.xw11b3.qb)
bm11_4 m11_4 0 v = v(xarr.xw11b4.qb) - v(xarr.xw11b4.q)
bm11_5 m11_5 0 v = v(xarr.xw11b5.q) - v(xarr.xw11b5.qb)
bm11_6 m11_6 0 v = v(xarr.xw11b6.qb) - v(xarr.xw11b6.q)
bm11_7 m11_7 0 v = v(xarr.xw11b7.q) - v(xarr.xw11b7.qb)
bm11_8 m11_8 0 v = v(xarr.xw11b8.qb) - v(xarr.xw11b8.q)
bm11_9 m11_9 0 v = v(xarr.xw11b9.q) - v(xarr.xw11b9.qb)
bm11_10 m11_10 0 v = v(xarr.xw11b10.qb) - v(xarr.xw11b10.q)
bm11_11 m11_11 0 v = v(xarr.xw11b11.q) - v(xarr.xw11b11.qb)
bm11_12 m11_12 0 v = v(xarr.xw11b12.qb) - v(xarr.xw11b12.q)
bm11_13 m11_13 0 v = v(xarr.xw11b13.q) - v(xarr.xw11b13.qb)
bm11_14 m11_14 0 v = v(xarr.xw11b14.qb) - v(xarr.xw11b14.q)
bm11_15 m11_15 0 v = v(xarr.xw11b15.q) - v(xarr.xw11b15.qb)
bm12_0 m12_0 0 v = v(xarr.xw12b0.q) - v(xarr.xw12b0.qb)
bm12_1 m12_1 0 v = v(xarr.xw12b1.qb) - v(xarr.xw12b1.q)
bm12_2 m12_2 0 v = v(xarr.xw12b2.q) - v(xarr.xw12b2.qb)
bm12_3 m12_3 0 v = v(xarr.xw12b3.qb) - v(xarr.xw12b3.q)
bm12_4 m12_4 0 v = v(xarr.xw12b4.q) - v(xarr.xw12b4.qb)
bm12_5 m12_5 0 v = v(xarr.xw12b5.qb) - v(xarr.xw12b5.q)
bm12_6 m12_6 0 v = v(xarr.xw12b6.q) - v(xarr.xw12b6.qb)
bm12_7 m12_7 0 v = v(xarr.xw12b7.qb) - v(xarr.xw12b7.q)
bm12_8 m12_8 0 v = v(xarr.xw12b8.q) - v(xarr.xw12b8.qb)
bm12_9 m12_9 0 v = v(xarr.xw12b9.qb) - v(xarr.xw12b9.q)
bm12_10 m12_10 0 v = v(xarr.xw12b10.q) - v(xarr.xw12b10.qb)
bm12_11 m12_11 0 v = v(xarr.xw12b11.qb) - v(xarr.xw12b11.q)
bm12_12 m12_12 0 v = v(xarr.xw12b12.q) - v(xarr.xw12b12.qb)
bm12_13 m12_13 0 v = v(xarr.xw12b13.qb) - v(xarr.xw12b13.q)
bm12_14 m12_14 0 v = v(xarr.xw12b14.q) - v(xarr.xw12b14.qb)
bm12_15 m12_15 0 v = v(xarr.xw12b15.qb) - v(xarr.xw12b15.q)
bm13_0 m13_0 0 v = v(xarr.xw13b0.qb) - v(xarr.xw13b0.q)
bm13_1 m13_1 0 v = v(xarr.xw13b1.q) - v(xarr.xw13b1.qb)
bm13_2 m13_2 0 v = v(xarr.xw13b2.qb) - v(xarr.xw13b2.q)
bm13_3 m13_3 0 v = v(xarr.xw13b3.q) - v(xarr.xw13b3.qb)
bm13_4 m13_4 0 v = v(xarr.xw13b4.qb) - v(xarr.xw13b4.q)
bm13_5 m13_5 0 v = v(xarr.xw13b5.q) - v(xarr.xw13b5.qb)
bm13_6 m13_6 0 v = v(xarr.xw13b6.qb) - v(xarr.xw13b6.q)
bm13_7 m13_7 0 v = v(xarr.xw13b7.q) - v(xarr.xw13b7.qb)
bm13_8 m13_8 0 v = v(xarr.xw13b8.qb) - v(xarr.xw13b8.q)
bm13_9 m13_9 0 v = v(xarr.xw13b9.q) - v(xarr.xw13b9.qb)
bm13_10 m13_10 0 v = v(xarr.xw13b10.qb) - v(xarr.xw13b10.q)
bm13_11 m13_11 0 v = v(xarr.xw13b11.q) - v(xarr.xw13b11.qb)
bm13_12 m13_12 0 v = v(xarr.xw13b12.qb) - v(xarr.xw13b12.q)
bm13_13 m13_13 0 v = v(xarr.xw13b13.q) - v(xarr.xw13b13.qb)
bm13_14 m13_14 0 v = v(xarr.xw13b14.qb) - v(xarr.xw13b14.q)
bm13_15 m13_15 0 v = v(xarr.xw13b15.q) - v(xarr.xw13b15.qb)
bm14_0 m14_0 0 v = v(xarr.xw14b0.q) - v(xarr.xw14b0.qb)
bm14_1 m14_1 0 v = v(xarr.xw14b1.qb) - v(xarr.xw14b1.q)
bm14_2 m14_2 0 v = v(xarr.xw14b2.q) - v(xarr.xw14b2.qb)
bm14_3 m14_3 0 v = v(xarr.xw14b3.qb) - v(xarr.xw14b3.q)
bm14_4 m14_4 0 v = v(xarr.xw14b4.q) - v(xarr.xw14b4.qb)
bm14_5 m14_5 0 v = v(xarr.xw14b5.qb) - v(xarr.xw14b5.q)
bm14_6 m14_6 0 v = v(xarr.xw14b6.q) - v(xarr.xw14b6.qb)
bm14_7 m14_7 0 v = v(xarr.xw14b7.qb) - v(xarr.xw14b7.q)
bm14_8 m14_8 0 v = v(xarr.xw14b8.q) - v(xarr.xw14b8.qb)
bm14_9 m14_9 0 v = v(xarr.xw14b9.qb) - v(xarr.xw14b9.q)
bm14_10 m14_10 0 v = v(xarr.xw14b10.q) - v(xarr.xw14b10.qb)
bm14_11 m14_11 0 v = v(xarr.xw14b11.qb) - v(xarr.xw14b11.q)
bm14_12 m14_12 0 v = v(xarr.xw14b12.q) - v(xarr.xw14b12.qb)
bm14_13 m14_13 0 v = v(xarr.xw14b13.qb) - v(xarr.xw14b13.q)
bm14_14 m14_14 0 v = v(xarr.xw14b14.q) - v(xarr.xw14b14.qb)
bm14_15 m14_15 0 v = v(xarr.xw14b15.qb) - v(xarr.xw14b15.q)
bm15_0 m15_0 0 v = v(xarr.xw15b0.qb) - v(xarr.xw15b0.q)
bm15_1 m15_1 0 v = v(xarr.xw15b1.q) - v(xarr.xw15b1.qb)
bm15_2 m15_2 0 v = v(xarr.xw15b2.qb) - v(xarr.xw15b2.q)
bm15_3 m15_3 0 v = v(xarr.xw15b3.q) - v(xarr.xw15b3.qb)
bm15_4 m15_4 0 v = v(xarr.xw15b4.qb) - v(xarr.xw15b4.q)
bm15_5 m15_5 0 v = v(xarr.xw15b5.q) - v(xarr.xw15b5.qb)
bm15_6 m15_6 0 v = v(xarr.xw15b6.qb) - v(xarr.xw15b6.q)
bm15_7 m15_7 0 v = v(xarr.xw15b7.q) - v(xarr.xw15b7.qb)
bm15_8 m15_8 0 v = v(xarr.xw15b8.qb) - v(xarr.xw15b8.q)
bm15_9 m15_9 0 v = v(xarr.xw15b9.q) - v(xarr.xw15b9.qb)
bm15_10 m15_10 0 v = v(xarr.xw15b10.qb) - v(xarr.xw15b10.q)
bm15_11 m15_11 0 v = v(xarr.xw15b11.q) - v(xarr.xw15b11.qb)
bm15_12 m15_12 0 v = v(xarr.xw15b12.qb) - v(xarr.xw15b12.q)
bm15_13 m15_13 0 v = v(xarr.xw15b13.q) - v(xarr.xw15b13.qb)
bm15_14 m15_14 0 v = v(xarr.xw15b14.qb) - v(xarr.xw15b14.q)
bm15_15 m15_15 0 v = v(xarr.xw15b15.q) - v(xarr.xw15b15.qb)

.control
set num_threads=1
option noinit method=gear
save vddar
save m0_0 m0_1 m0_2 m0_3 m0_4 m0_5 m0_6 m0_7 m0_8 m0_9 m0_10 m0_11 m0_12 m0_13 m0_14 m0_15
save m1_0 m1_1 m1_2 m1_3 m1_4 m1_5 m1_6 m1_7 m1_8 m1_9 m1_10 m1_11 m1_12 m1_13 m1_14 m1_15
save m2_0 m2_1 m2_2 m2_3 m2_4 m2_5 m2_6 m2_7 m2_8 m2_9 m2_10 m2_11 m2_12 m2_13 m2_14 m2_15
save m3_0 m3_1 m3_2 m3_3 m3_4 m3_5 m3_6 m3_7 m3_8 m3_9 m3_10 m3_11 m3_12 m3_13 m3_14 m3_15
save m4_0 m4_1 m4_2 m4_3 m4_4 m4_5 m4_6 m4_7 m4_8 m4_9 m4_10 m4_11 m4_12 m4_13 m4_14 m4_15
save m5_0 m5_1 m5_2 m5_3 m5_4 m5_5 m5_6 m5_7 m5_8 m5_9 m5_10 m5_11 m5_12 m5_13 m5_14 m5_15
save m6_0 m6_1 m6_2 m6_3 m6_4 m6_5 m6_6 m6_7 m6_8 m6_9 m6_10 m6_11 m6_12 m6_13 m6_14 m6_15
save m7_0 m7_1 m7_2 m7_3 m7_4 m7_5 m7_6 m7_7 m7_8 m7_9 m7_10 m7_11 m7_12 m7_13 m7_14 m7_15
save m8_0 m8_1 m8_2 m8_3 m8_4 m8_5 m8_6 m8_7 m8_8 m8_9 m8_10 m8_11 m8_12 m8_13 m8_14 m8_15
save m9_0 m9_1 m9_2 m9_3 m9_4 m9_5 m9_6 m9_7 m9_8 m9_9 m9_10 m9_11 m9_12 m9_13 m9_14 m9_15
save m10_0 m10_1 m10_2 m10_3 m10_4 m10_5 m10_6 m10_7 m10_8 m10_9 m10_10 m10_11 m10_12 m10_13 m10_14 m10_15
save m11_0 m11_1 m11_2 m11_3 m11_4 m11_5 m11_6 m11_7 m11_8 m11_9 m11_10 m11_11 m11_12 m11_13 m11_14 m11_15
save m12_0 m12_1 m12_2 m12_3 m12_4 m12_5 m12_6 m12_7 m12_8 m12_9 m12_10 m12_11 m12_12 m12_13 m12_14 m12_15
save m13_0 m13_1 m13_2 m13_3 m13_4 m13_5 m13_6 m13_7 m13_8 m13_9 m13_10 m13_11 m13_12 m13_13 m13_14 m13_15
save m14_0 m14_1 m14_2 m14_3 m14_4 m14_5 m14_6 m14_7 m14_8 m14_9 m14_10 m14_11 m14_12 m14_13 m14_14 m14_15
save m15_0 m15_1 m15_2 m15_3 m15_4 m15_5 m15_6 m15_7 m15_8 m15_9 m15_10 m15_11 m15_12 m15_13 m15_14 m15_15
* The 50 ns step ceiling keeps ngspice from stepping at the 1 ns print interval through the hold.
tran 1n 4.5u 0 50n

* FIGURES
* The worst margin is read at the end of the hold, the count after VDDAR has returned to VDD.
let worst = 10
let held = 0
let last = length(time) - 1
let mark = 0
while time[mark] < 4.1u
  let mark = mark + 1
end
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trace = v(m{$word}_{$bit})
    if trace[mark] < worst
      let worst = trace[mark]
    end
    if trace[last] > 0.2
      let held = held + 1
    end
  end
end
let level = v(vddar)
let hold_level_mv = 1000 * level[mark]
let hold_margin_mv = 1000 * worst
echo "hold_level_mv = $&hold_level_mv"
echo "hold_margin_mv = $&hold_margin_mv"
echo "bits_held = $&held"
rusage all
.endc

.end
