Niakeep canary search on the reduced array, then sleep at the calibrated code
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/search.state" reset_state=0)
.param sleep_time=5u
.tran 10n 200u
.control
set num_threads=1
set xtrtol=7
save v(clk) v(finish) v(abort) v(sleep_ack) v(xdut.vddar) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_fail)
stop when v(finish) > 0.9
run

* CALIBRATED CODE AND LOOP-SET VOLTAGE
* A run that never finished, or whose driver gave up, prints a loop-set voltage of 0 mV.
let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
let code = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8) + 16*(v(code4)[last] gt 0.8)
let cal_fail = v(cal_fail)[last] gt 0.8
let loop_set_mv = 0
let end_us = time[last] * 1e6
if finished
  meas tran sleep_start when v(sleep_ack)=0.9 rise=1
  let window_start = sleep_start + 3u
  let window_end = sleep_start + 4.5u
  meas tran vddar_sleep avg v(xdut.vddar) from=$&window_start to=$&window_end
  let loop_set_mv = vddar_sleep * 1000
end
echo code = $&code
echo cal_fail = $&cal_fail
echo finished = $&finished
echo end_us = $&end_us
echo loop_set_mv = $&loop_set_mv
* RUN COST
let clock_high = v(clk) gt 0.9
let points = length(clock_high)
let last_point = points - 1
let before_last = points - 2
let clocked_cycles = mean((clock_high[1,last_point] - clock_high[0,before_last]) gt 0.5) * last_point
echo clocked_cycles = $&clocked_cycles
echo time_points = $&points
rusage all
.endc
.end
