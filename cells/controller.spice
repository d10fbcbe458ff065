.subckt controller CLK RST_N CS WE CAL SLEEP CMP TIMER_DONE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6
+ DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8
+ DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 ACC WR CANSEL RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6
+ WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 HOLD ISO PGH_EN PSW_EN REG_EN DIS_EN TIMER_RUN SKEW_EN DC0 DC1 DC2
+ DC3 DC4 CODE0 CODE1 CODE2 CODE3 CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL VDD VSS

* RTL
* ivlng maps the ports in their RTL order, inputs first, and takes every bus MSB first.
Artl [ clk_d rst_n_d cs_d we_d cal_d sleep_d cmp_d timer_done_d addr3_d addr2_d addr1_d addr0_d din15_d din14_d din13_d
+ din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d dout15_d
+ dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d
+ dout1_d dout0_d ]
+ [ acc_q wr_q cansel_q ra3_q ra2_q ra1_q ra0_q wd15_q wd14_q wd13_q wd12_q wd11_q wd10_q wd9_q wd8_q wd7_q
+ wd6_q wd5_q wd4_q wd3_q wd2_q wd1_q wd0_q hold_q iso_q pgh_en_q psw_en_q reg_en_q dis_en_q timer_run_q skew_en_q dc4_q
+ dc3_q dc2_q dc1_q dc0_q code4_q code3_q code2_q code1_q code0_q ready_q sleep_ack_q cal_done_q cal_fail_q ] rtl
* A second d_cosim instance in the same run must be Verilator, since libvvp runs one design per process,
* and must take another irreversible value, or ngspice crashes.
* The outputs follow CLK by 1 ns. With a shorter delay, an output that falls inside a long time step after the
* clock restarts makes d_cosim cut the step back behind the time it has already run Icarus to.
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/niakeep_ctrl.vvp"] delay=1n irreversible=1

* INPUT BRIDGES
* The bridges work from the parameter vdd, not from the VDD pin, so the pin must sit at {vdd}.
Ain [ %vd(CLK VSS) %vd(RST_N VSS) %vd(CS VSS) %vd(WE VSS) %vd(CAL VSS) %vd(SLEEP VSS) %vd(CMP VSS) %vd(TIMER_DONE VSS)
+ %vd(ADDR0 VSS) %vd(ADDR1 VSS) %vd(ADDR2 VSS) %vd(ADDR3 VSS) %vd(DIN0 VSS) %vd(DIN1 VSS) %vd(DIN2 VSS)
+ %vd(DIN3 VSS) %vd(DIN4 VSS) %vd(DIN5 VSS) %vd(DIN6 VSS) %vd(DIN7 VSS) %vd(DIN8 VSS) %vd(DIN9 VSS)
+ %vd(DIN10 VSS) %vd(DIN11 VSS) %vd(DIN12 VSS) %vd(DIN13 VSS) %vd(DIN14 VSS) %vd(DIN15 VSS) %vd(DOUT0 VSS)
+ %vd(DOUT1 VSS) %vd(DOUT2 VSS) %vd(DOUT3 VSS) %vd(DOUT4 VSS) %vd(DOUT5 VSS) %vd(DOUT6 VSS) %vd(DOUT7 VSS)
+ %vd(DOUT8 VSS) %vd(DOUT9 VSS) %vd(DOUT10 VSS) %vd(DOUT11 VSS) %vd(DOUT12 VSS) %vd(DOUT13 VSS)
+ %vd(DOUT14 VSS) %vd(DOUT15 VSS) ]
+ [ clk_d rst_n_d cs_d we_d cal_d sleep_d cmp_d timer_done_d addr0_d addr1_d addr2_d addr3_d din0_d din1_d din2_d din3_d
+ din4_d din5_d din6_d din7_d din8_d din9_d din10_d din11_d din12_d din13_d din14_d din15_d dout0_d dout1_d
+ dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d
+ dout15_d ] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* OUTPUT BRIDGES AND BUFFERS
Aout [ acc_q wr_q cansel_q ra0_q ra1_q ra2_q ra3_q wd0_q wd1_q wd2_q wd3_q wd4_q wd5_q wd6_q wd7_q wd8_q wd9_q
+ wd10_q wd11_q wd12_q wd13_q wd14_q wd15_q hold_q iso_q pgh_en_q psw_en_q reg_en_q dis_en_q timer_run_q skew_en_q dc0_q
+ dc1_q dc2_q dc3_q dc4_q code0_q code1_q code2_q code3_q code4_q ready_q sleep_ack_q cal_done_q cal_fail_q ]
+ [ %vd(acc_a VSS) %vd(wr_a VSS) %vd(cansel_a VSS) %vd(ra0_a VSS) %vd(ra1_a VSS) %vd(ra2_a VSS) %vd(ra3_a VSS)
+ %vd(wd0_a VSS) %vd(wd1_a VSS) %vd(wd2_a VSS) %vd(wd3_a VSS) %vd(wd4_a VSS) %vd(wd5_a VSS) %vd(wd6_a VSS)
+ %vd(wd7_a VSS) %vd(wd8_a VSS) %vd(wd9_a VSS) %vd(wd10_a VSS) %vd(wd11_a VSS) %vd(wd12_a VSS) %vd(wd13_a VSS)
+ %vd(wd14_a VSS) %vd(wd15_a VSS) %vd(hold_a VSS) %vd(iso_a VSS) %vd(pgh_en_a VSS) %vd(psw_en_a VSS)
+ %vd(reg_en_a VSS) %vd(dis_en_a VSS) %vd(timer_run_a VSS) %vd(skew_en_a VSS) %vd(dc0_a VSS) %vd(dc1_a VSS) %vd(dc2_a VSS)
+ %vd(dc3_a VSS) %vd(dc4_a VSS) %vd(code0_a VSS) %vd(code1_a VSS) %vd(code2_a VSS) %vd(code3_a VSS)
+ %vd(code4_a VSS) %vd(ready_a VSS) %vd(sleep_ack_a VSS) %vd(cal_done_a VSS) %vd(cal_fail_a VSS) ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xout_acc acc_a VSS VSS VDD VDD ACC sky130_fd_sc_hd__buf_2
Xout_wr wr_a VSS VSS VDD VDD WR sky130_fd_sc_hd__buf_2
Xout_cansel cansel_a VSS VSS VDD VDD CANSEL sky130_fd_sc_hd__buf_2
Xout_ra0 ra0_a VSS VSS VDD VDD RA0 sky130_fd_sc_hd__buf_2
Xout_ra1 ra1_a VSS VSS VDD VDD RA1 sky130_fd_sc_hd__buf_2
Xout_ra2 ra2_a VSS VSS VDD VDD RA2 sky130_fd_sc_hd__buf_2
Xout_ra3 ra3_a VSS VSS VDD VDD RA3 sky130_fd_sc_hd__buf_2
Xout_wd0 wd0_a VSS VSS VDD VDD WD0 sky130_fd_sc_hd__buf_2
Xout_wd1 wd1_a VSS VSS VDD VDD WD1 sky130_fd_sc_hd__buf_2
Xout_wd2 wd2_a VSS VSS VDD VDD WD2 sky130_fd_sc_hd__buf_2
Xout_wd3 wd3_a VSS VSS VDD VDD WD3 sky130_fd_sc_hd__buf_2
Xout_wd4 wd4_a VSS VSS VDD VDD WD4 sky130_fd_sc_hd__buf_2
Xout_wd5 wd5_a VSS VSS VDD VDD WD5 sky130_fd_sc_hd__buf_2
Xout_wd6 wd6_a VSS VSS VDD VDD WD6 sky130_fd_sc_hd__buf_2
Xout_wd7 wd7_a VSS VSS VDD VDD WD7 sky130_fd_sc_hd__buf_2
Xout_wd8 wd8_a VSS VSS VDD VDD WD8 sky130_fd_sc_hd__buf_2
Xout_wd9 wd9_a VSS VSS VDD VDD WD9 sky130_fd_sc_hd__buf_2
Xout_wd10 wd10_a VSS VSS VDD VDD WD10 sky130_fd_sc_hd__buf_2
Xout_wd11 wd11_a VSS VSS VDD VDD WD11 sky130_fd_sc_hd__buf_2
Xout_wd12 wd12_a VSS VSS VDD VDD WD12 sky130_fd_sc_hd__buf_2
Xout_wd13 wd13_a VSS VSS VDD VDD WD13 sky130_fd_sc_hd__buf_2
Xout_wd14 wd14_a VSS VSS VDD VDD WD14 sky130_fd_sc_hd__buf_2
Xout_wd15 wd15_a VSS VSS VDD VDD WD15 sky130_fd_sc_hd__buf_2
Xout_hold hold_a VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
Xout_iso iso_a VSS VSS VDD VDD ISO sky130_fd_sc_hd__buf_2
Xout_pgh_en pgh_en_a VSS VSS VDD VDD PGH_EN sky130_fd_sc_hd__buf_2
Xout_psw_en psw_en_a VSS VSS VDD VDD PSW_EN sky130_fd_sc_hd__buf_2
Xout_reg_en reg_en_a VSS VSS VDD VDD REG_EN sky130_fd_sc_hd__buf_2
Xout_dis_en dis_en_a VSS VSS VDD VDD DIS_EN sky130_fd_sc_hd__buf_2
Xout_timer_run timer_run_a VSS VSS VDD VDD TIMER_RUN sky130_fd_sc_hd__buf_2
Xout_skew_en skew_en_a VSS VSS VDD VDD SKEW_EN sky130_fd_sc_hd__buf_2
Xout_dc0 dc0_a VSS VSS VDD VDD DC0 sky130_fd_sc_hd__buf_2
Xout_dc1 dc1_a VSS VSS VDD VDD DC1 sky130_fd_sc_hd__buf_2
Xout_dc2 dc2_a VSS VSS VDD VDD DC2 sky130_fd_sc_hd__buf_2
Xout_dc3 dc3_a VSS VSS VDD VDD DC3 sky130_fd_sc_hd__buf_2
Xout_dc4 dc4_a VSS VSS VDD VDD DC4 sky130_fd_sc_hd__buf_2
Xout_code0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xout_code1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xout_code2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xout_code3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xout_code4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xout_ready ready_a VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2
Xout_sleep_ack sleep_ack_a VSS VSS VDD VDD SLEEP_ACK sky130_fd_sc_hd__buf_2
Xout_cal_done cal_done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
Xout_cal_fail cal_fail_a VSS VSS VDD VDD CAL_FAIL sky130_fd_sc_hd__buf_2
.ends
