* column_hold: leakage from VDD and VDDP into VDDAR and the held bit lines

.include ../cells/column.spice
.include ../cells/column_gate.spice

* SUPPLIES IN HOLD
* The controls and loads have a supply of their own, so that vdd carries the columns and their gate
* driver alone.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vddp vddp 0 0
vddar vddar 0 0.4

* CONTROLS
vhigh high_src 0 {vdd}
vlow low_src 0 0
xbuf_hold high_src 0 0 bench bench hold sky130_fd_sc_hd__buf_2
xbuf_iso high_src 0 0 bench bench iso sky130_fd_sc_hd__buf_2
xbuf_low low_src 0 0 bench bench low sky130_fd_sc_hd__buf_2

* COLUMNS
* PRE_B, WEN and SAE come from the timing block on VDDP, so they sit low in hold.
xgate low low low hold pre_gate wen_gate iso_gate hold_b vdd 0 column_gate
xcol0 bl0 blb0 low dout0 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol1 bl1 blb1 low dout1 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol2 bl2 blb2 low dout2 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol3 bl3 blb3 low dout3 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol4 bl4 blb4 low dout4 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol5 bl5 blb5 low dout5 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol6 bl6 blb6 low dout6 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol7 bl7 blb7 low dout7 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol8 bl8 blb8 low dout8 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol9 bl9 blb9 low dout9 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol10 bl10 blb10 low dout10 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol11 bl11 blb11 low dout11 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol12 bl12 blb12 low dout12 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol13 bl13 blb13 low dout13 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol14 bl14 blb14 low dout14 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column
xcol15 bl15 blb15 low dout15 pre_gate wen_gate low iso_gate hold_b iso vddp vddar vdd 0 column

* BIT-LINE WIRE LOADS AND DOUT LOADS
cbl0 bl0 0 30f
cblb0 blb0 0 30f
xload0 dout0 0 0 bench bench dout0_b sky130_fd_sc_hd__inv_1
cbl1 bl1 0 30f
cblb1 blb1 0 30f
xload1 dout1 0 0 bench bench dout1_b sky130_fd_sc_hd__inv_1
cbl2 bl2 0 30f
cblb2 blb2 0 30f
xload2 dout2 0 0 bench bench dout2_b sky130_fd_sc_hd__inv_1
cbl3 bl3 0 30f
cblb3 blb3 0 30f
xload3 dout3 0 0 bench bench dout3_b sky130_fd_sc_hd__inv_1
cbl4 bl4 0 30f
cblb4 blb4 0 30f
xload4 dout4 0 0 bench bench dout4_b sky130_fd_sc_hd__inv_1
cbl5 bl5 0 30f
cblb5 blb5 0 30f
xload5 dout5 0 0 bench bench dout5_b sky130_fd_sc_hd__inv_1
cbl6 bl6 0 30f
cblb6 blb6 0 30f
xload6 dout6 0 0 bench bench dout6_b sky130_fd_sc_hd__inv_1
cbl7 bl7 0 30f
cblb7 blb7 0 30f
xload7 dout7 0 0 bench bench dout7_b sky130_fd_sc_hd__inv_1
cbl8 bl8 0 30f
cblb8 blb8 0 30f
xload8 dout8 0 0 bench bench dout8_b sky130_fd_sc_hd__inv_1
cbl9 bl9 0 30f
cblb9 blb9 0 30f
xload9 dout9 0 0 bench bench dout9_b sky130_fd_sc_hd__inv_1
cbl10 bl10 0 30f
cblb10 blb10 0 30f
xload10 dout10 0 0 bench bench dout10_b sky130_fd_sc_hd__inv_1
cbl11 bl11 0 30f
cblb11 blb11 0 30f
xload11 dout11 0 0 bench bench dout11_b sky130_fd_sc_hd__inv_1
cbl12 bl12 0 30f
cblb12 blb12 0 30f
xload12 dout12 0 0 bench bench dout12_b sky130_fd_sc_hd__inv_1
cbl13 bl13 0 30f
cblb13 blb13 0 30f
xload13 dout13 0 0 bench bench dout13_b sky130_fd_sc_hd__inv_1
cbl14 bl14 0 30f
cblb14 blb14 0 30f
xload14 dout14 0 0 bench bench dout14_b sky130_fd_sc_hd__inv_1
cbl15 bl15 0 30f
cblb15 blb15 0 30f
xload15 dout15 0 0 bench bench dout15_b sky130_fd_sc_hd__inv_1

* The operating point is taken from the end of a short transient, because a
* failed DC solution would fall back to a transient without notice.
.control
set num_threads=1
option noinit sparse
save vdd#branch vddar#branch vddp#branch bl0 blb0 dout0
tran 1n 500n
let last = length(time) - 1
let vddar_ua = -1e6 * vddar#branch[last]
let vddp_ua = -1e6 * vddp#branch[last]
let vdd_na = -1e9 * vdd#branch[last]
let inject_ua = 0
if vddar_ua < 0
  let inject_ua = -vddar_ua
end
let bl_mv = 1000 * bl0[last]
let dout_mv = 1000 * dout0[last]
echo "hold_vddar_ua = $&vddar_ua"
echo "hold_vddp_ua = $&vddp_ua"
echo "hold_inject_ua = $&inject_ua"
echo "hold_vdd_na = $&vdd_na"
echo "hold_bl_mv = $&bl_mv"
echo "hold_dout_mv = $&dout_mv"
rusage all
.endc

.end
