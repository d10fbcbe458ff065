Niakeep sleep current: full array held at the reset code, loop idle
.include ../cells/niakeep.spice
.include harness.inc
.model stimulus d_source(input_file="$ROOT/build/bench/sleep.vec")
.tran 10n 13u
.control
set num_threads=1
set xtrtol=7
save v(sleep_ack) v(xdut.vddar) i(vvdd) i(vvref)
run

* SUPPLY AND REFERENCE CURRENT
* The loop is idle once the settle window has passed, so the average is taken over the last 2 us.
meas tran sleep_start when v(sleep_ack)=0.9 rise=1
let window_start = sleep_start + 2u
let window_end = sleep_start + 4u
meas tran supply_avg avg i(vvdd) from=$&window_start to=$&window_end
meas tran reference_avg avg i(vvref) from=$&window_start to=$&window_end
meas tran vddar_mv avg v(xdut.vddar) from=$&window_start to=$&window_end
let current_ua = -(supply_avg + reference_avg) * 1e6
let vddar_mv = vddar_mv * 1000
echo current_ua = $&current_ua
echo vddar_mv = $&vddar_mv
.endc
.end
