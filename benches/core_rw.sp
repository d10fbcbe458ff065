* core_rw: checkerboard write and read-back through the periphery at 50 MHz

.include ../cells/bitcell.spice
.include ../cells/canary_cell.spice
.include ../cells/array.spice
.include ../cells/column.spice
.include ../cells/column_gate.spice
.include ../cells/rowdec.spice
.include ../cells/timing.spice

* SUPPLIES
vdd vdd 0 {vdd}
rvddp vdd vddp 1
rvddar vdd vddar 1

* STIMULUS THROUGH KIT BUFFERS
vclk clk_src 0 pwl(0 0 5.00n 0 5.10n {vdd} 15.00n {vdd} 15.10n 0 25.00n 0 25.10n {vdd} 35.00n {vdd} 35.10n 0 45.00n 0 45.10n {vdd} 55.00n {vdd} 55.10n 0 65.00n 0 65.10n {vdd} 75.00n {vdd} 75.10n 0 85.00n 0 85.10n {vdd} 95.00n {vdd} 95.10n 0 105.00n 0 105.10n {vdd} 115.00n {vdd} 115.10n 0 125.00n 0 125.10n {vdd} 135.00n {vdd} 135.10n 0 145.00n 0 145.10n {vdd} 155.00n {vdd} 155.10n 0 165.00n 0 165.10n {vdd} 175.00n {vdd} 175.10n 0 185.00n 0 185.10n {vdd} 195.00n {vdd} 195.10n 0 205.00n 0 205.10n {vdd} 215.00n {vdd} 215.10n 0 225.00n 0 225.10n {vdd} 235.00n {vdd} 235.10n 0 245.00n 0 245.10n {vdd} 255.00n {vdd} 255.10n 0 265.00n 0 265.10n {vdd} 275.00n {vdd} 275.10n 0 285.00n 0 285.10n {vdd} 295.00n {vdd} 295.10n 0 305.00n 0 305.10n {vdd} 315.00n {vdd} 315.10n 0 325.00n 0 325.10n {vdd} 335.00n {vdd} 335.10n 0 345.00n 0 345.10n {vdd} 355.00n {vdd} 355.10n 0)
vacc acc_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd})
vwr wr_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 106.00n {vdd} 106.10n 0 186.00n 0 186.10n {vdd} 266.00n {vdd} 266.10n 0)
va0 a0_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 106.00n {vdd} 106.10n 0 126.00n 0 126.10n {vdd} 146.00n {vdd} 146.10n 0 166.00n 0 166.10n {vdd} 186.00n {vdd} 186.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd} 266.00n {vdd} 266.10n 0 286.00n 0 286.10n {vdd} 306.00n {vdd} 306.10n 0 326.00n 0 326.10n {vdd})
va1 a1_src 0 pwl(0.00n 0 66.00n 0 66.10n {vdd} 106.00n {vdd} 106.10n 0 146.00n 0 146.10n {vdd} 186.00n {vdd} 186.10n 0 226.00n 0 226.10n {vdd} 266.00n {vdd} 266.10n 0 306.00n 0 306.10n {vdd})
va2 a2_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 106.00n {vdd} 106.10n 0 126.00n 0 126.10n {vdd} 146.00n {vdd} 146.10n 0 166.00n 0 166.10n {vdd} 186.00n {vdd} 186.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd} 266.00n {vdd} 266.10n 0 286.00n 0 286.10n {vdd} 306.00n {vdd} 306.10n 0 326.00n 0 326.10n {vdd})
va3 a3_src 0 pwl(0.00n 0 66.00n 0 66.10n {vdd} 106.00n {vdd} 106.10n 0 146.00n 0 146.10n {vdd} 186.00n {vdd} 186.10n 0 226.00n 0 226.10n {vdd} 266.00n {vdd} 266.10n 0 306.00n 0 306.10n {vdd})
vdin0 din0_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin1 din1_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin2 din2_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin3 din3_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin4 din4_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin5 din5_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin6 din6_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin7 din7_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin8 din8_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin9 din9_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin10 din10_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin11 din11_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin12 din12_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin13 din13_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vdin14 din14_src 0 pwl(0.00n 0 46.00n 0 46.10n {vdd} 66.00n {vdd} 66.10n 0 86.00n 0 86.10n {vdd} 206.00n {vdd} 206.10n 0 226.00n 0 226.10n {vdd} 246.00n {vdd} 246.10n 0)
vdin15 din15_src 0 pwl(0.00n 0 26.00n 0 26.10n {vdd} 46.00n {vdd} 46.10n 0 66.00n 0 66.10n {vdd} 86.00n {vdd} 86.10n 0 206.00n 0 206.10n {vdd} 226.00n {vdd} 226.10n 0 246.00n 0 246.10n {vdd})
vlow low_src 0 0
xbuf_clk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbuf_acc acc_src 0 0 vdd vdd acc sky130_fd_sc_hd__buf_2
xbuf_wr wr_src 0 0 vdd vdd wr sky130_fd_sc_hd__buf_2
xbuf_a0 a0_src 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_src 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_src 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_src 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xbuf_din0 din0_src 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
xbuf_din1 din1_src 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
xbuf_din2 din2_src 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
xbuf_din3 din3_src 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
xbuf_din4 din4_src 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
xbuf_din5 din5_src 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
xbuf_din6 din6_src 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
xbuf_din7 din7_src 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
xbuf_din8 din8_src 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
xbuf_din9 din9_src 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
xbuf_din10 din10_src 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
xbuf_din11 din11_src 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
xbuf_din12 din12_src 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
xbuf_din13 din13_src 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
xbuf_din14 din14_src 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
xbuf_din15 din15_src 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2
xbuf_hold low_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbuf_iso low_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xbuf_cansel low_src 0 0 vdd vdd cansel sky130_fd_sc_hd__buf_2

* PERIPHERY
xtiming clk acc wr hold pre_b wl_en sae wen vddp vdd 0 timing
xgate pre_b wen sae hold pre_gate wen_gate iso_gate hold_b vdd 0 column_gate
xrowdec a0 a1 a2 a3 cansel wl_en hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlc vddp vdd 0 rowdec
xcol0 bl0 blb0 din0 dout0 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol1 bl1 blb1 din1 dout1 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol2 bl2 blb2 din2 dout2 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol3 bl3 blb3 din3 dout3 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol4 bl4 blb4 din4 dout4 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol5 bl5 blb5 din5 dout5 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol6 bl6 blb6 din6 dout6 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol7 bl7 blb7 din7 dout7 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol8 bl8 blb8 din8 dout8 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol9 bl9 blb9 din9 dout9 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol10 bl10 blb10 din10 dout10 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol11 bl11 blb11 din11 dout11 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol12 bl12 blb12 din12 dout12 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol13 bl13 blb13 din13 dout13 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol14 bl14 blb14 din14 dout14 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column
xcol15 bl15 blb15 din15 dout15 pre_gate wen_gate sae iso_gate hold_b iso vddp vddar vdd 0 column

* ARRAY AND WIRE LOADS
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlc
+ vddar 0 vdd 0 0 0 vdd array
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f
cbl4 bl4 0 30f
cblb4 blb4 0 30f
cbl5 bl5 0 30f
cblb5 blb5 0 30f
cbl6 bl6 0 30f
cblb6 blb6 0 30f
cbl7 bl7 0 30f
cblb7 blb7 0 30f
cbl8 bl8 0 30f
cblb8 blb8 0 30f
cbl9 bl9 0 30f
cblb9 blb9 0 30f
cbl10 bl10 0 30f
cblb10 blb10 0 30f
cbl11 bl11 0 30f
cblb11 blb11 0 30f
cbl12 bl12 0 30f
cblb12 blb12 0 30f
cbl13 bl13 0 30f
cblb13 blb13 0 30f
cbl14 bl14 0 30f
cblb14 blb14 0 30f
cbl15 bl15 0 30f
cblb15 blb15 0 30f
cwl0 wl0 0 20f
cwl1 wl1 0 20f
cwl2 wl2 0 20f
cwl3 wl3 0 20f
cwl4 wl4 0 20f
cwl5 wl5 0 20f
cwl6 wl6 0 20f
cwl7 wl7 0 20f
cwl8 wl8 0 20f
cwl9 wl9 0 20f
cwl10 wl10 0 20f
cwl11 wl11 0 20f
cwl12 wl12 0 20f
cwl13 wl13 0 20f
cwl14 wl14 0 20f
cwl15 wl15 0 20f
cwlc wlc 0 20f
cpre_gate pre_gate 0 40f
cwen_gate wen_gate 0 40f
ciso_gate iso_gate 0 40f
chold_b hold_b 0 40f

* DOUT LOADS
xload0 dout0 0 0 vdd vdd dout0_b sky130_fd_sc_hd__inv_1
xload1 dout1 0 0 vdd vdd dout1_b sky130_fd_sc_hd__inv_1
xload2 dout2 0 0 vdd vdd dout2_b sky130_fd_sc_hd__inv_1
xload3 dout3 0 0 vdd vdd dout3_b sky130_fd_sc_hd__inv_1
xload4 dout4 0 0 vdd vdd dout4_b sky130_fd_sc_hd__inv_1
xload5 dout5 0 0 vdd vdd dout5_b sky130_fd_sc_hd__inv_1
xload6 dout6 0 0 vdd vdd dout6_b sky130_fd_sc_hd__inv_1
xload7 dout7 0 0 vdd vdd dout7_b sky130_fd_sc_hd__inv_1
xload8 dout8 0 0 vdd vdd dout8_b sky130_fd_sc_hd__inv_1
xload9 dout9 0 0 vdd vdd dout9_b sky130_fd_sc_hd__inv_1
xload10 dout10 0 0 vdd vdd dout10_b sky130_fd_sc_hd__inv_1
xload11 dout11 0 0 vdd vdd dout11_b sky130_fd_sc_hd__inv_1
xload12 dout12 0 0 vdd vdd dout12_b sky130_fd_sc_hd__inv_1
xload13 dout13 0 0 vdd vdd dout13_b sky130_fd_sc_hd__inv_1
xload14 dout14 0 0 vdd vdd dout14_b sky130_fd_sc_hd__inv_1
xload15 dout15 0 0 vdd vdd dout15_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option noinit sparse
save vdd clk sae wl0 xarr.xw0b0.q xarr.xw0b0.qb dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
tran 0.25n 347.0n
let half = v(vdd)[0] / 2
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
let correct = 0
let split = 10
let n = 0
let j = 1
foreach tread 125.00n 145.00n 165.00n 185.00n 285.00n 305.00n 325.00n 345.00n
  meas tran tsae when v(sae)=$&half rise=$&j
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran out find v(dout$c) at=$tread
    if (out gt half) eq expected[n]
      let correct = correct + 1
    end
    meas tran vbl find v(bl$c) at=$&tsae
    meas tran vblb find v(blb$c) at=$&tsae
    if abs(vbl - vblb) < split
      let split = abs(vbl - vblb)
    end
    let n = n + 1
  end
  let j = j + 1
end
* TIMING OF THE FIRST READS AND OF A WRITE
let high90 = 1.8 * half
let high50 = half
let settled = 2 * half - 0.05
meas tran tclk when v(clk)=$&half fall=6
meas tran twl when v(wl0)=$&high90 rise=2
meas tran tsae1 when v(sae)=$&half rise=1
meas tran tsae2 when v(sae)=$&half rise=2
let early = tsae2 - 2n
meas tran tdout when v(dout0)=$&half rise=1 from=$&early
meas tran tread_end when v(clk)=$&half rise=7
meas tran tpre when v(bl0)=$&settled rise=1 from=$&tread_end
meas tran twl_write when v(wl0)=$&high50 rise=3
meas tran tflip when v(xarr.xw0b0.q)=$&half rise=1 from=$&twl_write
let clk_wl_ns = 1e9 * (twl - tclk)
let clk_sae_ns = 1e9 * (tsae1 - tclk)
let sae_dout_ns = 1e9 * (tdout - tsae2)
let precharge_ns = 1e9 * (tpre - tread_end)
let write_flip_ns = 1e9 * (tflip - twl_write)
echo "clk_wl_ns = $&clk_wl_ns"
echo "clk_sae_ns = $&clk_sae_ns"
echo "sae_dout_ns = $&sae_dout_ns"
echo "precharge_ns = $&precharge_ns"
echo "write_flip_ns = $&write_flip_ns"
let split_mv = 1000 * split
echo "bits_correct = $&correct"
echo "split_mv = $&split_mv"
.endc

.end
