* SUPPLIES, RAMPED UP AFTER THE OPERATING POINT
* The supply and the reference are 0 V at the operating point and rise from 20 ns to 120 ns, as at power-up,
* and the driver starts at 300 ns. With the supplies up at the operating point, the full array failed gmin and
* source stepping and fell back to a transient operating point, and did so again at each of XSPICE's analog
* and event passes (design notes); powered up, every whole-loop testbench finds it in one gmin pass.
.param driver_start=300n
Vvdd vdd_source 0 pwl(0 0 20n 0 120n {vdd})
Rvdd vdd_source VDD 0.5

* The reference enters through 1 kohm, as from an on-chip reference buffer.
Vvref vref_source 0 pwl(0 0 20n 0 120n {vref})
Rvref vref_source VREF 1k
Cvref VREF 0 1p


* HANDSHAKE
* The driver and the clock start at driver_start. RST_N falls at 1 ns, as from a power-on reset, and stays low
* until the driver releases it. The co-simulated controller takes its reset from that edge; held low from the
* operating point on, it would wait for the first clock edge.
Vpower_on power_on 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
apower_on [power_on] [d_power_on] handshake
arst_n [d_rst_n d_power_on] d_rst_pin reset_or
.model reset_or d_or rise_delay=1p fall_delay=1p
Vstart start 0 pwl(0 0 {driver_start} 0 {driver_start+0.2n} {vdd})
ahandshake [start CLK_REQ READY CAL_DONE SLEEP_ACK] [d_start d_request d_ready d_cal_done d_sleep_ack] handshake
.model handshake adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* CLOCK
* A NAND gate fed back on itself runs at 50 MHz and stops with CLK high, so the clock costs no time points
* while the macro holds. Its run flag is set by CLK_REQ at once but cleared only at a falling edge, as behind a
* latch-based clock gate, so a stop never cuts a pulse short and the macro sees one more cycle.
arun [d_start d_request] d_run_request run_gate
.model run_gate d_and rise_delay=1p fall_delay=1p
arun_flag d_run_request d_clock_b d_run_request NULL d_run NULL run_flag
.model run_flag d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
aclock [d_clock d_run] d_clock clock_gate
.model clock_gate d_nand rise_delay=10n fall_delay=10n
aclock_b d_clock d_clock_b clock_inverter
.model clock_inverter d_inverter rise_delay=1p fall_delay=1p
aclock_pin [d_clock] [clk_source] pin_out
Rclk clk_source CLK 50

* SLEEP LENGTH
* Each deck sets sleep_time. SLEEP falls that long after SLEEP_ACK rises, while the clock is stopped.
aslept d_sleep_ack d_slept sleep_delay
.model sleep_delay d_buffer rise_delay={sleep_time} fall_delay=1n
asleep [d_sleep_request ~d_slept] d_sleep sleep_gate
.model sleep_gate d_and rise_delay=1p fall_delay=1p

* PIN DRIVER
* Each deck names the state file of its driver in the model driver. The strobe and expect outputs mark the
* read checks, and finish and abort end the run.
adriver [d_ready d_cal_done d_sleep_ack d_slept] d_clock_b NULL [d_rst_n d_cs d_we d_cal d_sleep_request d_addr3
+ d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8 d_din7 d_din6 d_din5
+ d_din4 d_din3 d_din2 d_din1 d_din0 d_strobe d_expect15 d_expect14 d_expect13 d_expect12 d_expect11 d_expect10
+ d_expect9 d_expect8 d_expect7 d_expect6 d_expect5 d_expect4 d_expect3 d_expect2 d_expect1 d_expect0 d_finish
+ d_abort] driver
apins [d_rst_pin d_cs d_we d_cal d_sleep d_addr3 d_addr2 d_addr1 d_addr0 d_din15 d_din14 d_din13 d_din12 d_din11
+ d_din10 d_din9 d_din8 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] [p_rst_n p_cs p_we p_cal
+ p_sleep p_addr3 p_addr2 p_addr1 p_addr0 p_din15 p_din14 p_din13 p_din12 p_din11 p_din10 p_din9 p_din8 p_din7
+ p_din6 p_din5 p_din4 p_din3 p_din2 p_din1 p_din0] pin_out
achecks [d_strobe d_expect15 d_expect14 d_expect13 d_expect12 d_expect11 d_expect10 d_expect9 d_expect8
+ d_expect7 d_expect6 d_expect5 d_expect4 d_expect3 d_expect2 d_expect1 d_expect0 d_finish d_abort] [strobe
+ expect15 expect14 expect13 expect12 expect11 expect10 expect9 expect8 expect7 expect6 expect5 expect4 expect3
+ expect2 expect1 expect0 finish abort] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)

* Pins are driven through 50 ohm.
Rpin_rst_n p_rst_n RST_N 50
Rpin_cs p_cs CS 50
Rpin_we p_we WE 50
Rpin_cal p_cal CAL 50
Rpin_sleep p_sleep SLEEP 50
Rpin_addr3 p_addr3 ADDR3 50
Rpin_addr2 p_addr2 ADDR2 50
Rpin_addr1 p_addr1 ADDR1 50
Rpin_addr0 p_addr0 ADDR0 50
Rpin_din15 p_din15 DIN15 50
Rpin_din14 p_din14 DIN14 50
Rpin_din13 p_din13 DIN13 50
Rpin_din12 p_din12 DIN12 50
Rpin_din11 p_din11 DIN11 50
Rpin_din10 p_din10 DIN10 50
Rpin_din9 p_din9 DIN9 50
Rpin_din8 p_din8 DIN8 50
Rpin_din7 p_din7 DIN7 50
Rpin_din6 p_din6 DIN6 50
Rpin_din5 p_din5 DIN5 50
Rpin_din4 p_din4 DIN4 50
Rpin_din3 p_din3 DIN3 50
Rpin_din2 p_din2 DIN2 50
Rpin_din1 p_din1 DIN1 50
Rpin_din0 p_din0 DIN0 50

* STATIC PINS
* SKEW = 1 (five leaker units), the default.
Rskew0 SKEW0 VDD 1k
Rskew1 SKEW1 0 1k

* MACRO
Xdut CLK RST_N CS WE CAL SLEEP SKEW0 SKEW1 ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8
+ DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10
+ DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 CODE0 CODE1 CODE2 CODE3 CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL CLK_REQ
+ VDD 0 VREF niakeep

* OUTPUT LOADS
* Each output pin drives one sky130_fd_sc_hd__buf_1 input, 2.1 fF in the kit's typical Liberty.
Cload_dout0 DOUT0 0 2.1f
Cload_dout1 DOUT1 0 2.1f
Cload_dout2 DOUT2 0 2.1f
Cload_dout3 DOUT3 0 2.1f
Cload_dout4 DOUT4 0 2.1f
Cload_dout5 DOUT5 0 2.1f
Cload_dout6 DOUT6 0 2.1f
Cload_dout7 DOUT7 0 2.1f
Cload_dout8 DOUT8 0 2.1f
Cload_dout9 DOUT9 0 2.1f
Cload_dout10 DOUT10 0 2.1f
Cload_dout11 DOUT11 0 2.1f
Cload_dout12 DOUT12 0 2.1f
Cload_dout13 DOUT13 0 2.1f
Cload_dout14 DOUT14 0 2.1f
Cload_dout15 DOUT15 0 2.1f
Cload_code0 CODE0 0 2.1f
Cload_code1 CODE1 0 2.1f
Cload_code2 CODE2 0 2.1f
Cload_code3 CODE3 0 2.1f
Cload_code4 CODE4 0 2.1f
Cload_ready READY 0 2.1f
Cload_sleep_ack SLEEP_ACK 0 2.1f
Cload_cal_done CAL_DONE 0 2.1f
Cload_cal_fail CAL_FAIL 0 2.1f
Cload_clk_req CLK_REQ 0 2.1f
