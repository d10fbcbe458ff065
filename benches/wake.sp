Niakeep wake-up: short sleep at the reset code, wake, first read of word 0
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model driver_model d_cosim simulation="$ROOT/build/bench/driver_wake.so" delay=100p irreversible=2
.tran 10n 20u
.control
set num_threads=1
save v(done) v(first_read) v(sleep) v(xdut.vddar)
run

* SLEEP EXIT TO FIRST VALID READ
meas tran exit_at when v(sleep)=0.9 fall=1
meas tran valid_at when v(first_read)=0.9 rise=1
let wake_us = (valid_at - exit_at) * 1e6
echo wake_us = $&wake_us
.endc
.end
