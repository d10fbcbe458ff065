Controller co-simulation with bench stimuli

.include ../../cells/controller.spice

* SUPPLIES
Vdd VDD 0 {vdd}
Vss VSS 0 0

* CLOCK, RESET, CALIBRATION AND SLEEP REQUESTS
* The inputs change on the falling edge, half a cycle away from the edge that samples them. Reset is asserted
* again in the first trial hold of the third calibration and in sleep.
Vclk clk_src 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
Rclk clk_src CLK 500
Vrst rst_src 0 PWL(0 0 80n 0 80.2n {vdd} 55.5u {vdd} 55.5002u 0 55.82u 0 55.8202u {vdd} 60.5u {vdd} 60.5002u 0
+ 60.82u 0 60.8202u {vdd})
Rrst rst_src RST_N 500
Vcal cal_src 0 PWL(0 0 300n 0 300.2n {vdd} 2u {vdd} 2.0002u 0 45u 0 45.0002u {vdd} 50u {vdd} 50.0002u 0 52u 0
+ 52.0002u {vdd} 53u {vdd} 53.0002u 0)
Rcal cal_src CAL 500
Vsleep sleep_src 0 PWL(0 0 57u 0 57.0002u {vdd} 60.6u {vdd} 60.6002u 0)
Rsleep sleep_src SLEEP 500

* IDLE PINS
Rcs CS VSS 500
Rwe WE VSS 500
Raddr0 ADDR0 VSS 500
Raddr1 ADDR1 VSS 500
Raddr2 ADDR2 VSS 500
Raddr3 ADDR3 VSS 500
Rdin0 DIN0 VSS 500
Rdin1 DIN1 VSS 500
Rdin2 DIN2 VSS 500
Rdin3 DIN3 VSS 500
Rdin4 DIN4 VSS 500
Rdin5 DIN5 VSS 500
Rdin6 DIN6 VSS 500
Rdin7 DIN7 VSS 500
Rdin8 DIN8 VSS 500
Rdin9 DIN9 VSS 500
Rdin10 DIN10 VSS 500
Rdin11 DIN11 VSS 500
Rdin12 DIN12 VSS 500
Rdin13 DIN13 VSS 500
Rdin14 DIN14 VSS 500
Rdin15 DIN15 VSS 500

* COMPARATOR AND HOLD TIMER STAND-INS
* CMP rises about 0.25 us after DIS_EN and stays high while DIS_EN is high, as the regulator's trip latch
* does. It stays low from 44 to 51 us, so the second calibration sees no trip. TIMER_DONE rises about 2.3 us
* after TIMER_RUN and falls within a few ns of it, as the hold timer's reset does.
Rdelay DIS_EN dis_delayed 100k
Cdelay dis_delayed VSS 1p
Venable cmp_enable 0 PWL(0 1 44u 1 44.1u 0 51u 0 51.1u 1)
Bcmp cmp_src 0 V = v(cmp_enable) * (v(dis_delayed) > 0.9 * {vdd} ? {vdd} : 0)
Rcmp cmp_src CMP 500
Rtimer TIMER_RUN run_delayed 1meg
Ctimer run_delayed VSS 1p
Breset run_delayed VSS I = v(TIMER_RUN) < 0.9 ? v(run_delayed) / 1k : 0
Btimer timer_src 0 V = v(run_delayed) > 0.9 * {vdd} ? {vdd} : 0
Rtimer_out timer_src TIMER_DONE 500

* CANARY ROW STAND-IN
* Every canary reads back its weak value at codes 9 and above.
Bdc dc_value 0 V = (v(DC0) > {vdd/2}) + 2 * (v(DC1) > {vdd/2}) + 4 * (v(DC2) > {vdd/2}) + 8 * (v(DC3) > {vdd/2}) + 16 * (v(DC4) > {vdd/2})
Bdout dout_src 0 V = v(dc_value) > 8.5 ? {vdd} : 0
Rdout0 dout_src DOUT0 500
Rdout1 dout_src DOUT1 500
Rdout2 dout_src DOUT2 500
Rdout3 dout_src DOUT3 500
Rdout4 dout_src DOUT4 500
Rdout5 dout_src DOUT5 500
Rdout6 dout_src DOUT6 500
Rdout7 dout_src DOUT7 500
Rdout8 dout_src DOUT8 500
Rdout9 dout_src DOUT9 500
Rdout10 dout_src DOUT10 500
Rdout11 dout_src DOUT11 500
Rdout12 dout_src DOUT12 500
Rdout13 dout_src DOUT13 500
Rdout14 dout_src DOUT14 500
Rdout15 dout_src DOUT15 500

* CONTROLLER
Xctrl CLK RST_N CS WE CAL SLEEP CMP TIMER_DONE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9
+ DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ DOUT12 DOUT13 DOUT14 DOUT15 ACC WR CANSEL RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11
+ WD12 WD13 WD14 WD15 HOLD ISO PGH_EN PSW_EN REG_EN DIS_EN TIMER_RUN SKEW_EN DC0 DC1 DC2 DC3 DC4 CODE0 CODE1 CODE2 CODE3
+ CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL VDD VSS controller

* CODE PINS AS A NUMBER
Bcode code_value 0 V = (v(CODE0) > {vdd/2}) + 2 * (v(CODE1) > {vdd/2}) + 4 * (v(CODE2) > {vdd/2}) + 8 * (v(CODE3) > {vdd/2}) + 16 * (v(CODE4) > {vdd/2})

.control
set num_threads=1
save VDD code_value dc_value READY CAL_DONE CAL_FAIL DIS_EN TIMER_RUN TIMER_DONE PGH_EN PSW_EN REG_EN SKEW_EN HOLD
+ ISO SLEEP_ACK RST_N
tran 10n 62u

let passed = 0
let failed = 0
let vhigh = 0.8 * v(VDD)[0]
let vlow = 0.2 * v(VDD)[0]
let vmid = 0.5 * v(VDD)[0]

* RESET
* Under reset the macro sits in sleep at code 31. After the release, PGH_EN rises two and a half cycles
* later (two synchroniser stages and one edge), and READY follows the restore.
let period = 20n
let under_reset = vector(3)
let under_reset[0] = 60n
let under_reset[1] = 55.7u
let under_reset[2] = 60.7u
let release = vector(3)
let release[0] = 80.1n
let release[1] = 55.8201u
let release[2] = 60.8201u
let restore_cycles = 2.5 + 1 + vddp_wait + vddar_wait

* A vector named like a node hides that node, so these take other names.
let dis_before = -1
let skew_before = -1
let ack_before = -1
meas tran dis_before find v(DIS_EN) at=55.4u
meas tran skew_before find v(SKEW_EN) at=55.4u
meas tran ack_before find v(SLEEP_ACK) at=60.4u
echo "reset_trial_hold_dis_en_before_v = $&dis_before"
echo "reset_sleep_ack_before_v = $&ack_before"
if dis_before > vhigh & skew_before > vhigh & ack_before > vhigh
  let passed = passed + 1
else
  let failed = failed + 1
end

let index = 0
foreach case power_on trial_hold sleep
  let at = under_reset[index]
  let after = release[index]
  let state = 0
  let code = -1
  let dc = -1
  meas tran code find v(code_value) at=$&at
  meas tran dc find v(dc_value) at=$&at
  let state = (abs(code - 31) lt 0.5) and (abs(dc - 31) lt 0.5)
  foreach pin PGH_EN PSW_EN DIS_EN TIMER_RUN SKEW_EN READY SLEEP_ACK CAL_DONE CAL_FAIL
    let level = -1
    meas tran level find v($pin) at=$&at
    let state = state and (level lt vlow) and (level gt -0.5)
  end
  foreach pin HOLD ISO REG_EN
    let level = -1
    meas tran level find v($pin) at=$&at
    let state = state and (level gt vhigh)
  end
  echo "reset_{$case}_code = $&code"
  echo "reset_{$case}_sleep_state = $&state"
  if state > 0.5
    let passed = passed + 1
  else
    let failed = failed + 1
  end

  let pgh_on = -1
  let psw_on = -1
  let hold_off = -1
  let ready_on = -1
  meas tran pgh_on when v(PGH_EN)=$&vmid rise=1 td=$&after
  meas tran psw_on when v(PSW_EN)=$&vmid rise=1 td=$&after
  meas tran hold_off when v(HOLD)=$&vmid fall=1 td=$&after
  meas tran ready_on when v(READY)=$&vmid rise=1 td=$&after
  let pgh_cycles = (pgh_on - after) / period
  let vddp_cycles = (psw_on - pgh_on) / period
  let vddar_cycles = (hold_off - psw_on) / period
  let ready_cycles = (ready_on - after) / period
  echo "reset_{$case}_pgh_cycles = $&pgh_cycles"
  echo "reset_{$case}_vddp_cycles = $&vddp_cycles"
  echo "reset_{$case}_vddar_cycles = $&vddar_cycles"
  echo "reset_{$case}_ready_cycles = $&ready_cycles"
  if pgh_on > after & abs(pgh_cycles - 2.5) < 0.25 & abs(vddp_cycles - vddp_wait) < 0.25
    let passed = passed + 1
  else
    let failed = failed + 1
  end
  if psw_on > after & abs(vddar_cycles - vddar_wait) < 0.25 & abs(ready_cycles - restore_cycles) < 0.25
    let passed = passed + 1
  else
    let failed = failed + 1
  end
  let index = index + 1
end

* SEARCH ORDER
* Codes 15, 7, 11, 9 and 8 bisect to 9, and code 10 confirms it.
let expected = vector(7)
let expected[0] = 15
let expected[1] = 7
let expected[2] = 11
let expected[3] = 9
let expected[4] = 8
let expected[5] = 10
let expected[6] = 15
let trial = 0
while trial < 7
  let trial_code = -1
  let rise = trial + 1
  meas tran trial_code find v(dc_value) when v(DIS_EN)=$&vmid rise=$&rise
  echo "trial_$&trial = $&trial_code"
  if trial_code > expected[trial] - 0.5 & trial_code < expected[trial] + 0.5
    let passed = passed + 1
  else
    let failed = failed + 1
  end
  let trial = trial + 1
end

* FIRST CALIBRATION
let done_first = -1
meas tran done_first when v(CAL_DONE)=$&vmid rise=1
let check_time = done_first + 100n
let first_code = -1
let first_fail = -1
let first_ready = -1
meas tran first_code find v(code_value) at=$&check_time
meas tran first_fail find v(CAL_FAIL) at=$&check_time
meas tran first_ready find v(READY) at=$&check_time
let done_first_us = done_first * 1e6
echo "first_done_us = $&done_first_us"
echo "first_code = $&first_code"
if done_first > 0 & first_code > 9.5 & first_code < 10.5
  let passed = passed + 1
else
  let failed = failed + 1
end
if done_first > 0 & first_fail < vlow & first_fail > -0.5
  let passed = passed + 1
else
  let failed = failed + 1
end
if first_ready > vhigh
  let passed = passed + 1
else
  let failed = failed + 1
end

* MISSED TRIP
* A hold without a trip lasts as long as one with a trip, because the timer alone ends it.
let trip_width = -1
let missed_width = -1
meas tran trip_width trig v(DIS_EN) val=$&vmid rise=1 targ v(DIS_EN) val=$&vmid fall=1
meas tran missed_width trig v(DIS_EN) val=$&vmid rise=7 targ v(DIS_EN) val=$&vmid fall=7
let trip_hold_us = trip_width * 1e6
let missed_hold_us = missed_width * 1e6
echo "missed_trip_hold_us = $&missed_hold_us"
echo "first_trial_hold_us = $&trip_hold_us"
if trip_width > 2u & abs(missed_width - trip_width) < 25n
  let passed = passed + 1
else
  let failed = failed + 1
end
let done_second = -1
meas tran done_second when v(CAL_DONE)=$&vmid rise=2
let check_time = done_second + 100n
let second_code = -1
let second_fail = -1
let second_psw = -1
meas tran second_code find v(code_value) at=$&check_time
meas tran second_fail find v(CAL_FAIL) at=$&check_time
meas tran second_psw find v(PSW_EN) at=$&check_time
echo "second_code = $&second_code"
if done_second > 0 & second_code > 30.5 & second_code < 31.5
  let passed = passed + 1
else
  let failed = failed + 1
end
if done_second > 0 & second_fail > vhigh
  let passed = passed + 1
else
  let failed = failed + 1
end
if done_second > 0 & second_psw > vhigh
  let passed = passed + 1
else
  let failed = failed + 1
end

rusage all
echo "$&passed passed, $&failed failed"
.endc

.end
