Niakeep wake-up: sleep at the reset code, wake, first read of word 0
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/wake.state" reset_state=0)
.param sleep_time=2u
* The time step is capped at 20 ns, so a timed hold with the clock stopped costs one point every 20 ns.
.tran 20n 60u
.control
set num_threads=1
set xtrtol=7
save v(strobe) v(vdd) v(xdut.vdac) v(xdut.timer_done) v(xdut.pgh_en) v(xdut.dc0) v(xdut.dc1) v(xdut.dc2) v(xdut.dc3) v(xdut.dc4) v(xdut.xctrl.dc0_a) v(xdut.xctrl.dc1_a) v(xdut.xctrl.dc2_a) v(xdut.xctrl.dc3_a) v(xdut.xctrl.dc4_a) v(finish) v(abort) v(sleep) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15) v(vref)
stop when v(finish) > 0.9
run

* SLEEP EXIT TO FIRST VALID READ
* The driver asks for word 0 at the first falling edge after READY rises, so the clock edge that ends that
* read is the first at which valid data can come. A run that never finished, or whose word read wrong, makes
* the figure fail by far.
let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
let reads = 1
.endc
.include guards.inc
.include read_checks.inc
.control
let wake_us = 1e6
if bits_correct = 16
  meas tran exit_at when v(sleep)=0.9 fall=1
  meas tran edge_at when v(clk)=0.9 rise=1 td=$&first_strobe
  let wake_us = (edge_at - exit_at) * 1e6
end
echo wake_us = $&wake_us
echo bits_correct = $&bits_correct
echo finished = $&finished
.endc
.include run_cost.inc
.end
