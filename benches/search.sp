Niakeep canary search on the reduced array, then sleep at the calibrated code
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model stimulus d_source(input_file="$ROOT/build/bench/search.vec")
.tran 10n 72u
.control
set num_threads=1
set xtrtol=7
save v(sleep_ack) v(xdut.vddar) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_fail)
run

* CALIBRATED CODE
let last = length(time) - 1
let code = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8) + 16*(v(code4)[last] gt 0.8)
let cal_fail = v(cal_fail)[last] gt 0.8
echo code = $&code
echo cal_fail = $&cal_fail

* LOOP-SET VOLTAGE
meas tran sleep_start when v(sleep_ack)=0.9 rise=1
let window_start = sleep_start + 3u
let window_end = sleep_start + 4.5u
meas tran vddar_sleep avg v(xdut.vddar) from=$&window_start to=$&window_end
let loop_set_mv = vddar_sleep * 1000
echo loop_set_mv = $&loop_set_mv
.endc
.end
