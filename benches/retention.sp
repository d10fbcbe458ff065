Niakeep retention: full array written with a checkerboard, 5 us of sleep at the searched code, wake, 16 reads
.include ../cells/niakeep.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/retention.state" reset_state=0)
.param sleep_time=5u
* A run ends when the driver raises finish, about 17 us in at tt. The hard limit of 40 us ends a run that never
* sees the handshake, with no bits counted.
* The time step is capped at 20 ns, so a timed hold with the clock stopped costs one point every 20 ns.
.tran 20n 40u
.control
set num_threads=1
set xtrtol=7
save v(sleep_ack) v(vdd) v(xdut.vdac) v(xdut.timer_done) v(xdut.dc0) v(xdut.dc1) v(xdut.dc2) v(xdut.dc3) v(xdut.dc4) v(xdut.xctrl.dc0_a) v(xdut.xctrl.dc1_a) v(xdut.xctrl.dc2_a) v(xdut.xctrl.dc3_a) v(xdut.xctrl.dc4_a) v(xdut.hold) v(xdut.pgh_en) v(clk) v(strobe) v(finish) v(abort) v(xdut.vddar) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_fail) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15) v(vref)
stop when v(finish) > 0.9
run

let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
let reads = 16
.endc
.include guards.inc
.include read_checks.inc
.control

* SLEEP SUPPLY
* VDDAR is averaged from 3 us to 4.5 us after SLEEP_ACK rises, when the regulator has settled.
let vddar_mv = 0
if finished
  meas tran sleep_start when v(sleep_ack)=0.9 rise=1
  let window_start = sleep_start + 3u
  let window_end = sleep_start + 4.5u
  meas tran vddar_sleep avg v(xdut.vddar) from=$&window_start to=$&window_end
  let vddar_mv = vddar_sleep * 1000
end
let code = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8) + 16*(v(code4)[last] gt 0.8)
let cal_fail = v(cal_fail)[last] gt 0.8
echo bits_correct = $&bits_correct
echo vddar_mv = $&vddar_mv
echo code = $&code
echo cal_fail = $&cal_fail
echo finished = $&finished
.endc
.include run_cost.inc
.end
