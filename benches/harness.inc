* SUPPLIES
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5

* The reference enters through 1 kohm, as from an on-chip reference buffer.
Vvref vref_source 0 {vref}
Rvref vref_source VREF 1k
Cvref VREF 0 1p

* The pin drivers and output loads have a supply of their own, so that VDD carries the macro alone.
Vbench BENCH 0 {vdd}

* CLOCK
* 50 MHz, 200 ps edges, through 50 ohm.
Vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_source CLK 50

* PIN SCHEDULE
* Each testbench names its vector file in the model stimulus. The strobe and expect columns mark the read
* checks and carry no signal into the macro.
astimulus [d_rst_n d_cs d_we d_cal d_sleep d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11
+ d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0 d_strobe d_expect15 d_expect14
+ d_expect13 d_expect12 d_expect11 d_expect10 d_expect9 d_expect8 d_expect7 d_expect6 d_expect5 d_expect4 d_expect3 d_expect2 d_expect1 d_expect0] stimulus
abridge_pins [d_rst_n d_cs d_we d_cal d_sleep d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11
+ d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+ [p_rst_n p_cs p_we p_cal p_sleep p_addr3 p_addr2 p_addr1 p_addr0 p_din15 p_din14 p_din13 p_din12 p_din11
+ p_din10 p_din9 p_din8 p_din7 p_din6 p_din5 p_din4 p_din3 p_din2 p_din1 p_din0] pin_out
abridge_checks [d_strobe d_expect15 d_expect14 d_expect13 d_expect12 d_expect11 d_expect10 d_expect9 d_expect8 d_expect7 d_expect6 d_expect5 d_expect4 d_expect3
+ d_expect2 d_expect1 d_expect0]
+ [strobe expect15 expect14 expect13 expect12 expect11 expect10 expect9 expect8 expect7 expect6 expect5 expect4 expect3
+ expect2 expect1 expect0] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

* Pins are driven by kit buffers through 50 ohm.
Xbuf_rst_n p_rst_n 0 0 BENCH BENCH b_rst_n sky130_fd_sc_hd__buf_2
Rpin_rst_n b_rst_n RST_N 50
Xbuf_cs p_cs 0 0 BENCH BENCH b_cs sky130_fd_sc_hd__buf_2
Rpin_cs b_cs CS 50
Xbuf_we p_we 0 0 BENCH BENCH b_we sky130_fd_sc_hd__buf_2
Rpin_we b_we WE 50
Xbuf_cal p_cal 0 0 BENCH BENCH b_cal sky130_fd_sc_hd__buf_2
Rpin_cal b_cal CAL 50
Xbuf_sleep p_sleep 0 0 BENCH BENCH b_sleep sky130_fd_sc_hd__buf_2
Rpin_sleep b_sleep SLEEP 50
Xbuf_addr0 p_addr0 0 0 BENCH BENCH b_addr0 sky130_fd_sc_hd__buf_2
Rpin_addr0 b_addr0 ADDR0 50
Xbuf_addr1 p_addr1 0 0 BENCH BENCH b_addr1 sky130_fd_sc_hd__buf_2
Rpin_addr1 b_addr1 ADDR1 50
Xbuf_addr2 p_addr2 0 0 BENCH BENCH b_addr2 sky130_fd_sc_hd__buf_2
Rpin_addr2 b_addr2 ADDR2 50
Xbuf_addr3 p_addr3 0 0 BENCH BENCH b_addr3 sky130_fd_sc_hd__buf_2
Rpin_addr3 b_addr3 ADDR3 50
Xbuf_din0 p_din0 0 0 BENCH BENCH b_din0 sky130_fd_sc_hd__buf_2
Rpin_din0 b_din0 DIN0 50
Xbuf_din1 p_din1 0 0 BENCH BENCH b_din1 sky130_fd_sc_hd__buf_2
Rpin_din1 b_din1 DIN1 50
Xbuf_din2 p_din2 0 0 BENCH BENCH b_din2 sky130_fd_sc_hd__buf_2
Rpin_din2 b_din2 DIN2 50
Xbuf_din3 p_din3 0 0 BENCH BENCH b_din3 sky130_fd_sc_hd__buf_2
Rpin_din3 b_din3 DIN3 50
Xbuf_din4 p_din4 0 0 BENCH BENCH b_din4 sky130_fd_sc_hd__buf_2
Rpin_din4 b_din4 DIN4 50
Xbuf_din5 p_din5 0 0 BENCH BENCH b_din5 sky130_fd_sc_hd__buf_2
Rpin_din5 b_din5 DIN5 50
Xbuf_din6 p_din6 0 0 BENCH BENCH b_din6 sky130_fd_sc_hd__buf_2
Rpin_din6 b_din6 DIN6 50
Xbuf_din7 p_din7 0 0 BENCH BENCH b_din7 sky130_fd_sc_hd__buf_2
Rpin_din7 b_din7 DIN7 50
Xbuf_din8 p_din8 0 0 BENCH BENCH b_din8 sky130_fd_sc_hd__buf_2
Rpin_din8 b_din8 DIN8 50
Xbuf_din9 p_din9 0 0 BENCH BENCH b_din9 sky130_fd_sc_hd__buf_2
Rpin_din9 b_din9 DIN9 50
Xbuf_din10 p_din10 0 0 BENCH BENCH b_din10 sky130_fd_sc_hd__buf_2
Rpin_din10 b_din10 DIN10 50
Xbuf_din11 p_din11 0 0 BENCH BENCH b_din11 sky130_fd_sc_hd__buf_2
Rpin_din11 b_din11 DIN11 50
Xbuf_din12 p_din12 0 0 BENCH BENCH b_din12 sky130_fd_sc_hd__buf_2
Rpin_din12 b_din12 DIN12 50
Xbuf_din13 p_din13 0 0 BENCH BENCH b_din13 sky130_fd_sc_hd__buf_2
Rpin_din13 b_din13 DIN13 50
Xbuf_din14 p_din14 0 0 BENCH BENCH b_din14 sky130_fd_sc_hd__buf_2
Rpin_din14 b_din14 DIN14 50
Xbuf_din15 p_din15 0 0 BENCH BENCH b_din15 sky130_fd_sc_hd__buf_2
Rpin_din15 b_din15 DIN15 50

* STATIC PINS
* SKEW = 1 (three leaker units), the default.
Rskew0 SKEW0 VDD 1k
Rskew1 SKEW1 0 1k

* MACRO
Xdut CLK RST_N CS WE CAL SLEEP SKEW0 SKEW1 ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 CODE0 CODE1 CODE2 CODE3 CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL VDD 0 VREF niakeep

* OUTPUT LOADS
* Each output pin drives a kit buffer input, as in the chip around it.
Xload_DOUT0 DOUT0 0 0 BENCH BENCH load_DOUT0 sky130_fd_sc_hd__buf_1
Xload_DOUT1 DOUT1 0 0 BENCH BENCH load_DOUT1 sky130_fd_sc_hd__buf_1
Xload_DOUT2 DOUT2 0 0 BENCH BENCH load_DOUT2 sky130_fd_sc_hd__buf_1
Xload_DOUT3 DOUT3 0 0 BENCH BENCH load_DOUT3 sky130_fd_sc_hd__buf_1
Xload_DOUT4 DOUT4 0 0 BENCH BENCH load_DOUT4 sky130_fd_sc_hd__buf_1
Xload_DOUT5 DOUT5 0 0 BENCH BENCH load_DOUT5 sky130_fd_sc_hd__buf_1
Xload_DOUT6 DOUT6 0 0 BENCH BENCH load_DOUT6 sky130_fd_sc_hd__buf_1
Xload_DOUT7 DOUT7 0 0 BENCH BENCH load_DOUT7 sky130_fd_sc_hd__buf_1
Xload_DOUT8 DOUT8 0 0 BENCH BENCH load_DOUT8 sky130_fd_sc_hd__buf_1
Xload_DOUT9 DOUT9 0 0 BENCH BENCH load_DOUT9 sky130_fd_sc_hd__buf_1
Xload_DOUT10 DOUT10 0 0 BENCH BENCH load_DOUT10 sky130_fd_sc_hd__buf_1
Xload_DOUT11 DOUT11 0 0 BENCH BENCH load_DOUT11 sky130_fd_sc_hd__buf_1
Xload_DOUT12 DOUT12 0 0 BENCH BENCH load_DOUT12 sky130_fd_sc_hd__buf_1
Xload_DOUT13 DOUT13 0 0 BENCH BENCH load_DOUT13 sky130_fd_sc_hd__buf_1
Xload_DOUT14 DOUT14 0 0 BENCH BENCH load_DOUT14 sky130_fd_sc_hd__buf_1
Xload_DOUT15 DOUT15 0 0 BENCH BENCH load_DOUT15 sky130_fd_sc_hd__buf_1
Xload_CODE0 CODE0 0 0 BENCH BENCH load_CODE0 sky130_fd_sc_hd__buf_1
Xload_CODE1 CODE1 0 0 BENCH BENCH load_CODE1 sky130_fd_sc_hd__buf_1
Xload_CODE2 CODE2 0 0 BENCH BENCH load_CODE2 sky130_fd_sc_hd__buf_1
Xload_CODE3 CODE3 0 0 BENCH BENCH load_CODE3 sky130_fd_sc_hd__buf_1
Xload_CODE4 CODE4 0 0 BENCH BENCH load_CODE4 sky130_fd_sc_hd__buf_1
Xload_READY READY 0 0 BENCH BENCH load_READY sky130_fd_sc_hd__buf_1
Xload_SLEEP_ACK SLEEP_ACK 0 0 BENCH BENCH load_SLEEP_ACK sky130_fd_sc_hd__buf_1
Xload_CAL_DONE CAL_DONE 0 0 BENCH BENCH load_CAL_DONE sky130_fd_sc_hd__buf_1
Xload_CAL_FAIL CAL_FAIL 0 0 BENCH BENCH load_CAL_FAIL sky130_fd_sc_hd__buf_1
