hold: hold entry from VDD through discharge, comparator trip and settling at codes 0 and 31
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/switches.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref_pin 0 {vref}
rref vref_pin vref 10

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

* CONTROLLER ORDER
* REG_EN rises and PGH_EN falls at 1 us. Five cycles of 20 ns later PSW_EN falls and the discharge
* starts.
vrst rst_pin 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
rrst rst_pin reset 100
vregen regen_pin 0 pwl(0 0 1u 0 1.0001u {vdd})
rregen regen_pin regen_in 100
vpghen pghen_pin 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpghen pghen_pin pghen_in 100
vpswen pswen_pin 0 pwl(0 {vdd} 1.1u {vdd} 1.1001u 0)
rpswen pswen_pin pswen_in 100
vstart start_pin 0 pwl(0 0 1.1u 0 1.1001u {vdd})
rstart start_pin start 100

* TRIP
* The controller's two-flop synchroniser is modelled as an RC delay of about 50 ns on CMP. A latch
* holds the trip, so DIS_EN stays low after the comparator is disabled.
rsync cmp cmp_rc 70k
csync cmp_rc 0 1p
xsyncbuf cmp_rc 0 0 vdd vdd cmp_late sky130_fd_sc_hd__buf_2
xsetgate cmp_late tripped 0 0 vdd vdd tripped_b sky130_fd_sc_hd__nor2_1
xresetgate tripped_b reset 0 0 vdd vdd tripped sky130_fd_sc_hd__nor2_1
xdisgate tripped start 0 0 vdd vdd disen_in sky130_fd_sc_hd__and2b_1

* CONTROL BUFFERS
xbregen regen_in 0 0 vdd vdd reg_en sky130_fd_sc_hd__buf_2
xbdisen disen_in 0 0 vdd vdd dis_en sky130_fd_sc_hd__buf_2
xbpghen pghen_in 0 0 vdd vdd pgh_en sky130_fd_sc_hd__buf_2
xbpswen pswen_in 0 0 vdd vdd psw_en sky130_fd_sc_hd__buf_2
vskewen skew_en 0 0

* DUT
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp 0 0 0 regulator
xsw vdd 0 vddp vddar_sw pgh_en psw_en switches
vinflow vddar_sw vddar 0

* LOADS
* array capacitance and leakage on VDDAR, the collapsed periphery on VDDP
carray vddar 0 1p
rarray vddar 0 5meg
cperiph vddp 0 100p
rperiph vddp 0 2k

.control
save vdd vddar vdac cmp dis_en vinflow#branch
set supply = 0
set under_worst = 0
set settle_worst = 0
set discharge_worst = 0
set inflow_worst = 0

foreach code 0 31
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
  tran 2n 7u 0 5n
  let supply = v(vdd)[0]
  set supply = "$&supply"

  * events
  let t_trip = -1
  let t_release = -1
  meas tran t_trip when v(cmp)=0.9 rise=1
  meas tran t_release when v(dis_en)=0.9 fall=1
  let target = 0.30 + 0.02 * $code
  let under = 1e6
  let settle = 1e6
  let discharge = 1e6
  let inflow = 1e6
  if t_trip > 1.1e-6 & t_release > t_trip & t_release < 4.9e-6
    let t_settle = t_release + 2e-6
    let t_from = t_settle - 0.5e-6
    meas tran v_low min v(vddar) from=$&t_trip to=$&t_settle
    meas tran v_settle find v(vddar) at=$&t_settle
    meas tran i_in avg vinflow#branch from=$&t_from to=$&t_settle
    let under = (target - v_low) * 1000
    if under < 0
      let under = 0
    end
    let settle = abs(v_settle - target) * 1000
    let discharge = (t_trip - 1.1e-6) * 1e6
    let inflow = abs(i_in) * 1e6
  end
  echo "code $code: undershoot $&under mV, settle error $&settle mV, discharge $&discharge us, inflow $&inflow uA"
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
end

echo "undershoot_mv = $under_worst"
echo "settle_error_mv = $settle_worst"
echo "discharge_us = $discharge_worst"
echo "inflow_ua = $inflow_worst"
.endc
.end
