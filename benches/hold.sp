hold: hold entry from VDD through discharge, latched trip and settling, in sleep and in calibration trials
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/switches.spice
.include ../cells/skew_bias.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_pin 0 {vref}
rref vref_pin vref 10

* The bias string (res_xhigh_po) is given its values: it overflowed a power in the resistor model
* during direct Newton.
.nodeset v(xreg.rb1)={vref*7/8} v(xreg.rb2)={vref*3/4} v(xreg.rb3)={vref*5/8} v(nbias)={vref/2}

* CODE
vd0 d0_pin 0 0
vd1 d1_pin 0 0
vd2 d2_pin 0 0
vd3 d3_pin 0 0
vd4 d4_pin 0 0
rd0 d0_pin d0 1k
rd1 d1_pin d1 1k
rd2 d2_pin d2 1k
rd3 d3_pin d3 1k
rd4 d4_pin d4 1k

* SKEW PINS
vskew0 skew0_pin 0 0
vskew1 skew1_pin 0 0
rskew0 skew0_pin skew0 1k
rskew1 skew1_pin skew1 1k

* CONTROLLER ORDER
* A trial runs with SKEW_EN high from the start. REG_EN rises and PGH_EN falls at 1 us, five cycles
* of 20 ns later PSW_EN falls and DIS_EN rises, and DIS_EN stays high for the 9 us of the timed hold.
* The clock is stopped in that time, so nothing of the controller reacts to CMP.
vskewen skewen_pin 0 0
rskewen skewen_pin skewen_in 100
vregen regen_pin 0 pwl(0 0 1u 0 1.0001u {vdd})
rregen regen_pin regen_in 100
vpghen pghen_pin 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpghen pghen_pin pghen_in 100
vpswen pswen_pin 0 pwl(0 {vdd} 1.1u {vdd} 1.1001u 0)
rpswen pswen_pin pswen_in 100
vdisen disen_pin 0 pwl(0 0 1.1u 0 1.1001u {vdd} 10.1u {vdd} 10.1001u 0)
rdisen disen_pin disen_in 100

* CONTROL BUFFERS
xbskewen skewen_in 0 0 vdd vdd skew_en sky130_fd_sc_hd__buf_2
xbregen regen_in 0 0 vdd vdd reg_en sky130_fd_sc_hd__buf_2
xbdisen disen_in 0 0 vdd vdd dis_en sky130_fd_sc_hd__buf_2
xbpghen pghen_in 0 0 vdd vdd pgh_en sky130_fd_sc_hd__buf_2
xbpswen pswen_in 0 0 vdd vdd psw_en sky130_fd_sc_hd__buf_2

* DUT
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp ska skb skc regulator
xskew nbias skew_en skew0 skew1 ska skb skc skp vdd 0 skew_bias
xsw vdd 0 vddp vddar_sw pgh_en psw_en switches
vinflow vddar_sw vddar 0

* ARRAY AND PERIPHERY
* Array capacitance and leakage on VDDAR, the collapsed periphery on VDDP. The array leaks 1 to 40 nA
* over the corners and codes (regulator_dc), and 50 Mohm sits in that range.
carray vddar 0 1p
rarray vddar 0 50meg
cperiph vddp 0 100p
rperiph vddp 0 2k

* CANARY LEAKERS
* The leakers of the 16 canaries, drawn straight from VDDAR. A held canary passes its leaker current
* through its pull-up, so this is the load of a row that still holds, at any code and corner.
xleaka vddar ska 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakb vddar skb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc vddar skc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
save vdd vddar vdac cmp dis_en vinflow#branch
op
let supply = v(vdd)
set supply = "$&supply"

* CASES
* Sleep, then trials at SKEW 0 and 3 (four and seven leaker units), each at codes 0, 16 and 31. The
* exposure window runs from 4.5 us after DIS_EN rises to the restore, which leaves 3 us of exposure
* in the shortest timed hold (7.5 us). The hold rows take every case, from the trip to the restore.
* The trial figures and the settling time take the trials.
set t_dis = 1.1e-6
set t_restore = 10.1e-6
set t_expose = 5.6e-6
set under_worst = 0
set settle_worst = 0
set discharge_worst = 0
set inflow_worst = 0
set trial_under_worst = 0
set trial_over_worst = 0
set settle_us_worst = 0

foreach skew -1 0 3
  foreach code 0 16 31
    let bit0 = $supply * ($code - 2 * floor($code / 2))
    let bit1 = $supply * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = $supply * (floor($code / 4) - 2 * floor($code / 8))
    let bit3 = $supply * (floor($code / 8) - 2 * floor($code / 16))
    let bit4 = $supply * floor($code / 16)
    alter vd0 dc = $&bit0
    alter vd1 dc = $&bit1
    alter vd2 dc = $&bit2
    alter vd3 dc = $&bit3
    alter vd4 dc = $&bit4
    let skew_on = $supply * ($skew ge 0)
    let skew_bit0 = $supply * ($skew gt 0) * ($skew - 2 * floor($skew / 2))
    let skew_bit1 = $supply * ($skew gt 0) * floor($skew / 2)
    alter vskewen dc = $&skew_on
    alter vskew0 dc = $&skew_bit0
    alter vskew1 dc = $&skew_bit1
    tran 2n 10.4u 0 5n

    * events
    let t_trip = -1
    let t_clear = -1
    let v_dac = -1
    meas tran v_dac find v(vdac) at=0.5u
    meas tran t_trip when v(cmp)=0.9 rise=1
    meas tran t_clear when v(cmp)=0.9 fall=1
    let target = 0.30 + 0.02 * $code
    let under = 1e6
    let settle = 1e6
    let discharge = 1e6
    let inflow = 1e6
    let trial_under = 1e6
    let trial_over = 1e6
    let settle_us = 1e6
    if t_trip > $t_dis & t_trip < $t_expose & t_clear > $t_restore
      let t_from = $t_restore - 0.5e-6
      meas tran v_low min v(vddar) from=$&t_trip to=$t_restore
      meas tran v_end avg v(vddar) from=$&t_from to=$t_restore
      meas tran i_in avg vinflow#branch from=$&t_from to=$t_restore
      let under = (target - v_low) * 1000
      if under < 0
        let under = 0
      end
      let settle = abs(v_end - target) * 1000
      let discharge = (t_trip - $t_dis) * 1e6
      let inflow = abs(i_in) * 1e6

      * last time outside the trial bound before the restore
      let outside = (v(vddar) lt target - 0.01) | (v(vddar) gt target + 0.005)
      let late_outside = (time gt t_trip) * (time lt $t_restore) * outside
      let t_out = vecmax(late_outside * time)
      let settle_us = (t_out - t_trip) * 1e6
      if settle_us < 0
        let settle_us = 0
      end
      meas tran v_expose_low min v(vddar) from=$t_expose to=$t_restore
      meas tran v_expose_high max v(vddar) from=$t_expose to=$t_restore
      let trial_under = (target - v_expose_low) * 1000
      let trial_over = (v_expose_high - target) * 1000
      if trial_under < 0
        let trial_under = 0
      end
      if trial_over < 0
        let trial_over = 0
      end
    end
    echo "skew $skew code $code: vdac $&v_dac V, undershoot $&under mV, settle error $&settle mV, discharge $&discharge us, settle $&settle_us us, trial under $&trial_under mV, over $&trial_over mV, inflow $&inflow uA"
    if under > $under_worst
      set under_worst = "$&under"
    end
    if settle > $settle_worst
      set settle_worst = "$&settle"
    end
    if discharge > $discharge_worst
      set discharge_worst = "$&discharge"
    end
    if inflow > $inflow_worst
      set inflow_worst = "$&inflow"
    end
    if $skew >= 0
      if trial_under > $trial_under_worst
        set trial_under_worst = "$&trial_under"
      end
      if trial_over > $trial_over_worst
        set trial_over_worst = "$&trial_over"
      end
      if settle_us > $settle_us_worst
        set settle_us_worst = "$&settle_us"
      end
    end
  end
end

echo "undershoot_mv = $under_worst"
echo "settle_error_mv = $settle_worst"
echo "discharge_us = $discharge_worst"
echo "settle_us = $settle_us_worst"
echo "trial_undershoot_mv = $trial_under_worst"
echo "trial_overshoot_mv = $trial_over_worst"
echo "inflow_ua = $inflow_worst"
rusage all
.endc
.end
