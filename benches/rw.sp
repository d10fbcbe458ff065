Niakeep read and write: checkerboard and inverse on words 0, 5, 10 and 15 at 50 MHz
.include ../cells/niakeep.spice
.include harness.inc
.model driver_model d_cosim simulation="$ROOT/build/bench/driver_rw.so" delay=100p irreversible=2
.tran 10n 800n
.control
set num_threads=1
save v(done) v(bits0) v(bits1) v(bits2) v(bits3) v(bits4) v(bits5) v(bits6) v(bits7) v(bits8)
run

* READ COUNT
let last = length(time) - 1
let count = (v(bits0)[last] gt 0.8) + 2*(v(bits1)[last] gt 0.8) + 4*(v(bits2)[last] gt 0.8) + 8*(v(bits3)[last] gt 0.8) + 16*(v(bits4)[last] gt 0.8) + 32*(v(bits5)[last] gt 0.8) + 64*(v(bits6)[last] gt 0.8) + 128*(v(bits7)[last] gt 0.8) + 256*(v(bits8)[last] gt 0.8)
let bits_correct = count * (v(done)[last] gt 0.8)
echo bits_correct = $&bits_correct
.endc
.end
