Niakeep read and write: checkerboard and inverse on words 0, 5, 10 and 15 at 50 MHz
.include ../cells/niakeep.spice
.include harness.inc
.model stimulus d_source(input_file="$ROOT/build/bench/rw.vec")
.tran 10n 900n
.control
set num_threads=1
set xtrtol=7
save v(strobe) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
run

* READ CHECKS
* Each strobe marks the edge that ends a read; DOUT is compared with the expected word there.
let bits_correct = 0
let check = 1
while check le 8
  meas tran strobe_at when v(strobe)=0.9 rise=$&check
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(dout$bit) at=$&strobe_at
    meas tran expected find v(expect$bit) at=$&strobe_at
    let bits_correct = bits_correct + ((level gt 0.8) eq (expected gt 0.8))
  end
  let check = check + 1
end
echo bits_correct = $&bits_correct
.endc
.end
