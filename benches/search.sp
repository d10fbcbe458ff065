Niakeep canary search on the reduced array, then sleep at the calibrated code
.include ../build/cells/niakeep_reduced.spice
.include harness.inc
.model driver d_state(clk_delay=1n reset_delay=1n state_file="$ROOT/build/bench/search.state" reset_state=0)
.param sleep_time=5u
* The time step is capped at 20 ns, so a timed hold with the clock stopped costs one point every 20 ns.
.tran 20n 200u
.control
set num_threads=1
set xtrtol=7
save v(vdd) v(xdut.vdac) v(xdut.timer_done) v(xdut.pgh_en) v(xdut.dc0) v(xdut.dc1) v(xdut.dc2) v(xdut.dc3) v(xdut.dc4) v(xdut.xctrl.dc0_a) v(xdut.xctrl.dc1_a) v(xdut.xctrl.dc2_a) v(xdut.xctrl.dc3_a) v(xdut.xctrl.dc4_a) v(clk) v(finish) v(abort) v(sleep_ack) v(cal_done) v(xdut.dis_en) v(xdut.vddar) v(xdut.xarray.xcanary0.q) v(xdut.xarray.xcanary1.q) v(xdut.xarray.xcanary2.q) v(xdut.xarray.xcanary3.q) v(xdut.xarray.xcanary4.q) v(xdut.xarray.xcanary5.q) v(xdut.xarray.xcanary6.q) v(xdut.xarray.xcanary7.q) v(xdut.xarray.xcanary8.q) v(xdut.xarray.xcanary9.q) v(xdut.xarray.xcanary10.q) v(xdut.xarray.xcanary11.q) v(xdut.xarray.xcanary12.q) v(xdut.xarray.xcanary13.q) v(xdut.xarray.xcanary14.q) v(xdut.xarray.xcanary15.q) v(code0) v(code1) v(code2) v(code3) v(code4) v(cal_fail) v(vref)
stop when v(finish) > 0.9
run

* CALIBRATED CODE AND LOOP-SET VOLTAGE
* A run that never finished, or whose driver gave up, prints a loop-set voltage of 0 mV.
let last = length(time) - 1
let finished = (v(finish)[last] gt 0.9) * (v(abort)[last] lt 0.9)
.endc
.include guards.inc
.control
let code = (v(code0)[last] gt 0.8) + 2*(v(code1)[last] gt 0.8) + 4*(v(code2)[last] gt 0.8) + 8*(v(code3)[last] gt 0.8) + 16*(v(code4)[last] gt 0.8)
let cal_fail = v(cal_fail)[last] gt 0.8
let loop_set_mv = 0
let end_us = time[last] * 1e6
if finished
  meas tran sleep_start when v(sleep_ack)=0.9 rise=1
  let window_start = sleep_start + 3u
  let window_end = sleep_start + 4.5u
  meas tran vddar_sleep avg v(xdut.vddar) from=$&window_start to=$&window_end
  let loop_set_mv = vddar_sleep * 1000
end
* CANARY EXPOSURE
* In each trial the canaries are exposed from the time VDDAR last enters the band from 10 mV below to 5 mV
* above the trial code until the first canary flips or the hold timer ends. exposure_us is the shortest
* exposure of the trials in which no canary flipped. A band miss is a trial in which no canary flipped but
* VDDAR ended outside the band, or in which a canary flipped after VDDAR had fallen below the band. A canary
* that flips while VDDAR is still above the band has failed above the code, which is no miss.
let exposure_us = 0
let band_misses = 6
let trials = 0
if finished
  meas tran calibrated when v(cal_done)=0.9 rise=1
  let exposure_us = 1e6
  let band_misses = 0
  let discharge_high = v(xdut.dis_en) gt 0.9
  let discharge_last = length(discharge_high) - 1
  let discharge_before = length(discharge_high) - 2
  let holds = floor(mean((discharge_high[1,discharge_last] - discharge_high[0,discharge_before]) gt 0.5) * discharge_last + 0.5)
  let trial = 1
  while trial le holds
    meas tran run_at when v(xdut.dis_en)=0.9 rise=$&trial
    if run_at lt calibrated
      meas tran done_at when v(xdut.timer_done)=0.9 rise=1 from=$&run_at
      let trials = trials + 1
      meas tran dc0 find v(xdut.dc0) at=$&done_at
      meas tran dc1 find v(xdut.dc1) at=$&done_at
      meas tran dc2 find v(xdut.dc2) at=$&done_at
      meas tran dc3 find v(xdut.dc3) at=$&done_at
      meas tran dc4 find v(xdut.dc4) at=$&done_at
      let trial_code = (dc0 gt 0.9) + 2*(dc1 gt 0.9) + 4*(dc2 gt 0.9) + 8*(dc3 gt 0.9) + 16*(dc4 gt 0.9)
      let low_edge = 0.29 + 0.02 * trial_code
      let high_edge = 0.305 + 0.02 * trial_code
      let ended = done_at
      foreach canary xdut.xarray.xcanary0.q xdut.xarray.xcanary1.q xdut.xarray.xcanary2.q xdut.xarray.xcanary3.q xdut.xarray.xcanary4.q xdut.xarray.xcanary5.q xdut.xarray.xcanary6.q xdut.xarray.xcanary7.q xdut.xarray.xcanary8.q xdut.xarray.xcanary9.q xdut.xarray.xcanary10.q xdut.xarray.xcanary11.q xdut.xarray.xcanary12.q xdut.xarray.xcanary13.q xdut.xarray.xcanary14.q xdut.xarray.xcanary15.q
        meas tran q_low min v($canary) from=$&run_at to=$&done_at
        if q_low lt 0.15
          meas tran flipped_at when v($canary)=0.15 fall=1 from=$&run_at to=$&done_at
          if flipped_at lt ended
            let ended = flipped_at
          end
        end
      end
      meas tran at_done find v(xdut.vddar) at=$&ended
      let entered = run_at
      meas tran lowest min v(xdut.vddar) from=$&run_at to=$&ended
      if lowest lt low_edge
        meas tran low_cross when v(xdut.vddar)=$&low_edge cross=last from=$&run_at to=$&ended
        let entered = low_cross
      end
      if lowest lt high_edge
        meas tran high_cross when v(xdut.vddar)=$&high_edge cross=last from=$&run_at to=$&ended
        if high_cross gt entered
          let entered = high_cross
        end
      end
      let exposed = (ended - entered) * 1e6
      if at_done lt low_edge
        let exposed = 0
      end
      if at_done gt high_edge
        let exposed = 0
      end
      if ended ge done_at
        if exposed le 0
          let band_misses = band_misses + 1
        end
      else
        if lowest lt low_edge
          let band_misses = band_misses + 1
        end
      end
      let flip_us = (ended - run_at) * 1e6
      echo trial $&trials code $&trial_code: exposure $&exposed us, ended $&flip_us us into the hold
      if ended ge done_at
        if exposed lt exposure_us
          let exposure_us = exposed
        end
      end
    end
    let trial = trial + 1
  end
end
echo exposure_us = $&exposure_us
echo band_misses = $&band_misses
echo trials = $&trials
echo code = $&code
echo cal_fail = $&cal_fail
echo finished = $&finished
echo end_us = $&end_us
echo loop_set_mv = $&loop_set_mv
.endc
.include run_cost.inc
.end
