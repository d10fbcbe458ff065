hold_timer: length, re-arm, idle current and clock request of the hold timer on the regulator's NBIAS
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/hold_timer.spice

* SUPPLIES
* VDD ramps up in 1 us with START low, so the timer has to come up reset.
vdd vdd 0 pwl(0 0 1u {vdd})
vtimer vdd vdd_timer 0
vref vref_pin 0 {vref}
rref vref_pin vref 10

* BIAS
* Code 0, REG_EN high from 2 us, DIS_EN and SKEW_EN low.
vcode code_pin 0 0
rd0 code_pin d0 1k
rd1 code_pin d1 1k
rd2 code_pin d2 1k
rd3 code_pin d3 1k
rd4 code_pin d4 1k
vregen regen_pin 0 pwl(0 0 2u 0 2.0001u {vdd})
rregen regen_pin regen_in 100
xbregen regen_in 0 0 vdd vdd reg_en sky130_fd_sc_hd__buf_2
vdisen dis_en 0 0
vskewen skew_en 0 0
vsk sk 0 0
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp sk sk sk regulator
carray vddar 0 1p
rarray vddar 0 5meg

* CONTROLLER MODEL
* START rises at 5 us. The first DONE drops START about 70 ns later and sets a latch that marks the
* first hold as over. The latch keeps START low for about 300 ns, half the controller's gap, before
* the second hold. The second DONE leaves START high (sleep) and raises SLEEP_ACK instead. SLEEP goes
* high during the first hold and falls about 2.8 us after SLEEP_ACK.
vrst rst_pin 0 pwl(0 0 1u {vdd} 2u {vdd} 2.0001u 0)
rrst rst_pin rst 100
varm arm_pin 0 pwl(0 0 5u 0 5.0001u {vdd})
rarm arm_pin arm 100
vsleep sleep_pin 0 pwl(0 0 6u 0 6.0001u {vdd})
rsleep sleep_pin sleep_arm 100

xdonein done 0 0 vdd vdd done_seen sky130_fd_sc_hd__buf_1
rdone done_seen done_rc 100k
cdone done_rc 0 1p
xdonebuf done_rc 0 0 vdd vdd dly sky130_fd_sc_hd__buf_1
xendset dly ended 0 0 vdd vdd ended_b sky130_fd_sc_hd__nor2_1
xendreset rst ended_b 0 0 vdd vdd ended sky130_fd_sc_hd__nor2_1
rendshort ended ended_short_rc 30k
cendshort ended_short_rc 0 1p
xendshortbuf ended_short_rc 0 0 vdd vdd ended_short sky130_fd_sc_hd__buf_1
rended ended ended_rc 450k
cended ended_rc 0 1p
xendedbuf ended_rc 0 0 vdd vdd ended_dly sky130_fd_sc_hd__buf_1

* The gap term rises with the latch ahead of the end term's fall, so START cannot glitch high.
xend ended_short dly 0 0 vdd vdd end_first sky130_fd_sc_hd__and2b_1
xgap ended_dly ended 0 0 vdd vdd gap sky130_fd_sc_hd__and2b_1
xstop end_first gap 0 0 vdd vdd stop sky130_fd_sc_hd__or2_1
xstartgate stop arm 0 0 vdd vdd start_in sky130_fd_sc_hd__and2b_1
xstartbuf start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

xackgate dly ended_dly 0 0 vdd vdd ack_in sky130_fd_sc_hd__and2_1
xackbuf ack_in 0 0 vdd vdd sleep_ack sky130_fd_sc_hd__buf_2
rack sleep_ack ack_rc 4meg
cack ack_rc 0 1p
xackdly ack_rc 0 0 vdd vdd ack_late sky130_fd_sc_hd__buf_1
xsleepgate ack_late sleep_arm 0 0 vdd vdd sleep_in sky130_fd_sc_hd__and2b_1
xsleepbuf sleep_in 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_2

* The first hold is a calibration trial (CAL high until the first DONE), the second a sleep entry.
xcalbuf ended_b 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

* DUT
xtimer start cal sleep sleep_ack done clk_req nbias vdd_timer 0 hold_timer

* A second timer sees every hold as a sleep entry whose request is already withdrawn, so its clock
* request must stay high throughout.
xwithdrawn start 0 0 0 done_withdrawn clk_req_withdrawn nbias vdd 0 hold_timer

* LOADS
* DONE goes into the controller's input bridge (the buf_1 above stands for it), CLK_REQ into one
* buf_1 outside the macro.
cdoneload done 0 2f
xclkreq clk_req 0 0 vdd vdd clk_req_out sky130_fd_sc_hd__buf_1
cclkreq clk_req 0 5f

.control
set num_threads=1
* Gear, because trapezoidal ringing on the long steps spoils the idle-current average
option method=gear
save vdd start done sleep sleep_ack clk_req clk_req_withdrawn nbias vtimer#branch

* 40 us leaves room for two holds of up to 15 us each
tran 10n 40u
meas tran supply find v(vdd) at=2.5u
let high = 0.9 * supply
let low = 0.1 * supply
let mid = 0.5 * supply

* EVENTS
meas tran t_start1 when v(start)=$&mid rise=1
meas tran t_done1 when v(done)=$&mid rise=1
meas tran t_startfall1 when v(start)=$&mid fall=1
meas tran t_start2 when v(start)=$&mid rise=2
meas tran t_done2 when v(done)=$&mid rise=2
meas tran t_ack when v(sleep_ack)=$&mid rise=1
meas tran t_sleepfall when v(sleep)=$&mid fall=1
let timer_us = (t_done1 - t_start1) * 1e6
let timer2_us = (t_done2 - t_start2) * 1e6

* CLOCK REQUEST
* after power-up, running in a trial with SLEEP low and then high, done, gap, running in a sleep entry,
* done before SLEEP_ACK, sleep with SLEEP_ACK, SLEEP low with SLEEP_ACK high, and a withdrawn sleep entry
let t_run1_from = t_start1 + 20n
let t_run1_to = t_done1 - 5n
let t_done1_at = t_done1 + 20n
let t_gap_at = t_startfall1 + 20n
let t_run2_from = t_start2 + 20n
let t_run2_to = t_done2 - 5n
let t_done2_at = t_done2 + 20n
let t_ack_from = t_ack + 20n
let t_ack_to = t_sleepfall - 20n
let t_wake_from = t_sleepfall + 20n
meas tran cr_powerup find v(clk_req) at=2.5u
meas tran cr_run1 max v(clk_req) from=$&t_run1_from to=$&t_run1_to
meas tran cr_done1 find v(clk_req) at=$&t_done1_at
meas tran cr_gap find v(clk_req) at=$&t_gap_at
meas tran cr_run2 max v(clk_req) from=$&t_run2_from to=$&t_run2_to
meas tran cr_done2 find v(clk_req) at=$&t_done2_at
meas tran cr_sleep max v(clk_req) from=$&t_ack_from to=$&t_ack_to
meas tran cr_wake min v(clk_req) from=$&t_wake_from to=40u
meas tran cr_withdrawn min v(clk_req_withdrawn) from=2.5u to=40u
let clk_req_errors = (cr_powerup lt high) + (cr_run1 gt low) + (cr_done1 lt high) + (cr_gap lt high)
let clk_req_errors = clk_req_errors + (cr_run2 gt low) + (cr_done2 lt high) + (cr_sleep gt low) + (cr_wake lt high)
let clk_req_errors = clk_req_errors + (cr_withdrawn lt high)

* DONE
* below half of VDD while VDD comes up and until START, low in the gap, high through sleep
let t_powerup_to = t_start1 - 10n
let t_done2_from = t_done2 + 20n
let done_over_half = v(done) - 0.5 * v(vdd)
meas tran done_powerup max done_over_half from=0.2u to=$&t_powerup_to
meas tran done_gap find v(done) at=$&t_gap_at
meas tran done_sleep min v(done) from=$&t_done2_from to=40u
let done_errors = (done_powerup gt 0) + (done_gap gt low) + (done_sleep lt high)

* SUPPLY CURRENT
let t_idle_from = t_ack + 0.5u
let t_idle_to = t_ack + 2u
let t_mid2 = t_start2 + 1u
let t_mid2_to = t_start2 + 3u
meas tran i_idle avg vtimer#branch from=$&t_idle_from to=$&t_idle_to
meas tran i_run avg vtimer#branch from=$&t_mid2 to=$&t_mid2_to
let idle_na = abs(i_idle) * 1e9
let run_na = abs(i_run) * 1e9

* NBIAS DISTURBANCE
* largest step of NBIAS from its level before the first START, through both holds
let t_before = t_start1 - 50n
meas tran nbias_before find v(nbias) at=$&t_before
meas tran nbias_max max v(nbias) from=$&t_before to=$&t_idle_to
meas tran nbias_min min v(nbias) from=$&t_before to=$&t_idle_to
let nbias_kick_mv = 1000 * (nbias_max - nbias_before)
if nbias_before - nbias_min gt nbias_max - nbias_before
  let nbias_kick_mv = 1000 * (nbias_before - nbias_min)
end

echo "timer_us = $&timer_us"
echo "timer2_us = $&timer2_us"
echo "idle_na = $&idle_na"
echo "run_na = $&run_na"
echo "nbias_kick_mv = $&nbias_kick_mv"
echo "clk_req_errors = $&clk_req_errors"
echo "done_errors = $&done_errors"
rusage all
.endc
.end
