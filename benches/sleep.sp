Niakeep sleep current: full array held at the reset code, loop idle
.include ../cells/niakeep.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/sleep.state" reset_state=0)
.param sleep_time=5u
* The time step is capped at 20 ns, so a timed hold with the clock stopped costs one point every 20 ns.
.tran 20n 40u
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(xdut.vdac) v(xdut.timer_done) v(xdut.pgh_en) v(xdut.dc0) v(xdut.dc1) v(xdut.dc2) v(xdut.dc3) v(xdut.dc4) v(xdut.xctrl.dc0_a) v(xdut.xctrl.dc1_a) v(xdut.xctrl.dc2_a) v(xdut.xctrl.dc3_a) v(xdut.xctrl.dc4_a) v(clk) v(finish) v(abort) v(sleep_ack) v(xdut.vddar) i(vvdd) i(vvref) v(vref)
stop when v(finish) > 0.9
run

* SUPPLY AND REFERENCE CURRENT
* The loop is idle once the timed hold has ended, so the average is taken from 2 us to 4 us into sleep. The
* controller is RTL in co-simulation and draws no current, so its leakage is not in the figure. A run that
* never finished prints a current far above the limit.
let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
.endc
.include guards.inc
.control
let current_ua = 1e6
let vddar_mv = 0
if finished
  meas tran sleep_start when v(sleep_ack)=0.9 rise=1
  let window_start = sleep_start + 2u
  let window_end = sleep_start + 4u
  meas tran supply_avg avg i(vvdd) from=$&window_start to=$&window_end
  meas tran reference_avg avg i(vvref) from=$&window_start to=$&window_end
  meas tran vddar_avg avg v(xdut.vddar) from=$&window_start to=$&window_end
  let current_ua = -(supply_avg + reference_avg) * 1e6
  let vddar_mv = vddar_avg * 1000
end
echo current_ua = $&current_ua
echo vddar_mv = $&vddar_mv
echo finished = $&finished
.endc
.include run_cost.inc
.end
