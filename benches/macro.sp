Niakeep whole macro: calibration, 16 writes, 5 us sleep, wake, 16 reads
.include ../cells/niakeep.spice
.include harness.inc
.model driver_model d_cosim simulation="$ROOT/build/bench/driver_macro.so" delay=100p irreversible=2
.tran 10n 120u
.control
set num_threads=1
save v(done) v(bits0) v(bits1) v(bits2) v(bits3) v(bits4) v(bits5) v(bits6) v(bits7) v(bits8) v(xdut.vddar) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_fail) v(sleep_ack)
run

* READ COUNT
let last = length(time) - 1
let count = (v(bits0)[last] gt 0.8) + 2*(v(bits1)[last] gt 0.8) + 4*(v(bits2)[last] gt 0.8) + 8*(v(bits3)[last] gt 0.8) + 16*(v(bits4)[last] gt 0.8) + 32*(v(bits5)[last] gt 0.8) + 64*(v(bits6)[last] gt 0.8) + 128*(v(bits7)[last] gt 0.8) + 256*(v(bits8)[last] gt 0.8)
let bits_correct = count * (v(done)[last] gt 0.8)
echo bits_correct = $&bits_correct

* CALIBRATED CODE AND SLEEP SUPPLY
let code = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8) + 16*(v(code4)[last] gt 0.8)
let cal_fail = v(cal_fail)[last] gt 0.8
echo code = $&code
echo cal_fail = $&cal_fail
meas tran sleep_start when v(sleep_ack)=0.9 rise=1
let window_start = sleep_start + 3u
let window_end = sleep_start + 4.5u
meas tran vddar_sleep avg v(xdut.vddar) from=$&window_start to=$&window_end
let loop_set_mv = vddar_sleep * 1000
echo loop_set_mv = $&loop_set_mv
.endc
.end
