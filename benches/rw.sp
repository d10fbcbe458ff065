Niakeep read and write: checkerboard and inverse on words 0, 5, 10 and 15 at 50 MHz
.include ../cells/niakeep.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/rw.state" reset_state=0)
.param sleep_time=5u
.tran 10n 3u
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(vref) v(xdut.vdac) v(xdut.timer_done) v(xdut.pgh_en) v(xdut.dc0) v(xdut.dc1) v(xdut.dc2) v(xdut.dc3) v(xdut.dc4) v(xdut.xctrl.dc0_a) v(xdut.xctrl.dc1_a) v(xdut.xctrl.dc2_a) v(xdut.xctrl.dc3_a) v(xdut.xctrl.dc4_a) v(clk) v(strobe) v(finish) v(abort) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
stop when v(finish) > 0.9
run

let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
let reads = 8
.endc
.include guards.inc
.include read_checks.inc
.control
echo bits_correct = $&bits_correct
echo finished = $&finished
.endc
.include run_cost.inc
.end
