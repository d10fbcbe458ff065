* READ CHECKS
* DOUT is compared with the expected word 1.5 ns before every clock edge at which the driver's strobe is high.
* Reads may follow each other in consecutive cycles, so the strobe can stay high over several edges. The deck
* sets `finished` and `reads`, the number of strobed edges that its driver gives; a run that never finished, or
* that strobed another number of edges, counts no bit.
.control
let bits_correct = 0
let strobed_edges = 0
if finished
  meas tran first_strobe when v(strobe)=0.9 rise=1
  let read_last = length(time) - 1
  let read_clock = v(clk) gt 0.9
  let read_rises = (read_clock[1,read_last] - read_clock[0,read_last - 1]) gt 0.5
  let read_after = time[1,read_last] gt first_strobe
  let read_edges = floor(mean(read_rises * read_after) * read_last + 0.5)
  let edge = 1
  while edge le read_edges
    meas tran edge_at when v(clk)=0.9 rise=$&edge td=$&first_strobe
    let sample_at = edge_at - 1.5n
    meas tran strobed find v(strobe) at=$&sample_at
    if strobed gt 0.9
      let strobed_edges = strobed_edges + 1
      foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        meas tran level find v(dout$bit) at=$&sample_at
        meas tran expected find v(expect$bit) at=$&sample_at
        let bits_correct = bits_correct + ((level gt 0.8) eq (expected gt 0.8))
      end
    end
    let edge = edge + 1
  end
end
if strobed_edges ne reads
  let bits_correct = 0
end
echo strobed_edges = $&strobed_edges
.endc
