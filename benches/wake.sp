Niakeep wake-up: short sleep at the reset code, wake, first read of word 0
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model stimulus d_source(input_file="$ROOT/build/bench/wake.vec")
.tran 10n 10u
.control
set num_threads=1
set xtrtol=7
save v(sleep) v(clk) v(xdut.vddar) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7) v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
run

* SLEEP EXIT TO FIRST VALID READ
* Word 0 is valid at the first clock edge, after the sleep request falls, at which every DOUT bit matches it.
* DOUT shows the output latch from the moment ISO falls, before any read, so an earlier edge can show a stale
* word. No match within 150 edges makes the figure fail by far.
meas tran exit_at when v(sleep)=0.9 fall=1
let wake_us = 1e6
let edge = 1
while edge le 150
  meas tran edge_at when v(clk)=0.9 rise=$&edge td=$&exit_at
  let sample_at = edge_at - 1.5n
  let wrong = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(dout$bit) at=$&sample_at
    meas tran expected find v(expect$bit) at=$&sample_at
    let wrong = wrong + ((level gt 0.8) ne (expected gt 0.8))
  end
  if wrong = 0
    let wake_us = (edge_at - exit_at) * 1e6
    break
  end
  let edge = edge + 1
end
echo wake_us = $&wake_us
echo edges_to_valid = $&edge
.endc
.end
