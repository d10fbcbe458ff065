regulator_ac: regulator loop gain from sleep to trial load and VDDAR load step, at codes 0, 16 and 31
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice
.include ../cells/skew_bias.spice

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

* CONTROL
vregen reg_en_pin 0 {vdd}
rregen reg_en_pin reg_en 1k
vdisen dis_en 0 0
vskewen skewen_pin 0 0
vskew0 skew0_pin 0 0
vskew1 skew1_pin 0 0
rskewen skewen_pin skew_en 1k
rskew0 skew0_pin skew0 1k
rskew1 skew1_pin skew1 1k

* DUT
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp ska skb skc regulator
xskew nbias skew_en skew0 skew1 ska skb skc skp vdd 0 skew_bias

* LOAD
* The sleep load is the bleeder alone. The array leaks 1 to 40 nA (regulator_dc), which is left out,
* since the lightest load puts the VDDAR pole lowest. The trial load adds the leakers of the 16
* canaries at seven units, about 0.15 uA at tt, drawn from VDDAR through their own devices.
carray vddar 0 1p
xleaka vddar ska 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakb vddar skb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc vddar skc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
istep vddar 0 dc 0 pulse(0 6u 20u 20n 20n 20u 100u)

* The bias string (res_xhigh_po) is given its values: it overflowed a power in the resistor model
* during direct Newton.
.nodeset v(xreg.rb1)={vref*7/8} v(xreg.rb2)={vref*3/4} v(xreg.rb3)={vref*5/8} v(nbias)={vref/2}

* LOOP BREAK
* The loop is opened at the transconductance of the amplifier's FB input device (Blackman). The AC
* test current sees the closed loop first, and then again with gnull cancelling that gm, which opens
* every path from VDDAR into the amplifier. The Miller loop around the header stays closed, and it
* is stable on its own, so the ratio has no right-half-plane poles and the usual margins apply.
* The gate-source copy is AC coupled so that the operating point is the same in both runs.
itest 0 vddar dc 0 ac 1
egs gs_copy 0 xreg.fb xreg.xamp.tail 1
chp gs_copy gs_ac 1
rhp gs_ac 0 1e6
gnull xreg.xamp.tail xreg.xamp.fb_d gs_ac 0 0

.option noopiter
.control
set num_threads=1
save vddar vdd
op
let supply = v(vdd)
set supply = "$&supply"
set pm_worst = 1e3
set gm_worst = 1e3

foreach code 0 16 31
  foreach trial 0 1

    * code, and the canary load of a trial at SKEW 3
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
    let skew_on = $supply * $trial
    alter vskewen dc = $&skew_on
    alter vskew0 dc = $&skew_on
    alter vskew1 dc = $&skew_on

    * closed loop, then with the input gm cancelled
    alter gnull gain = 0
    ac dec 20 1 1g
    let z_closed = v(vddar)
    set closed = $curplot
    let input_gm = @m.xreg.xamp.xinfb.msky130_fd_pr__pfet_01v8_lvt[gm]
    alter gnull gain = $&input_gm
    ac dec 20 1 1g
    let loop = v(vddar) / {$closed}.z_closed - 1
    let mag = abs(loop)

    * margins
    * The cancelled gm is only exact to a few parts in 1e3, so the loop gain is read from where it has
    * fallen below 100, well above the dominant pole. The phase is wrapped there and unwrapped upwards, and a loop that turns towards
    * +180 deg loses margin just as one that turns towards -180 deg. The DC sign is taken from the
    * closed-loop impedance, which is negative for a regenerative loop.
    let z_low = {$closed}.z_closed[0]
    let wrapped = ph(loop) * 180 / pi
    let points = length(mag)
    let start = -1
    let i = points - 1
    while i >= 0
      if mag[i] >= 100
        break
      end
      let start = i
      let i = i - 1
    end
    let pm = 1e3
    let gm = 1e3
    let found = 0
    if real(z_low) <= 0 | start < 0 | mag[points - 1] > 1
      let pm = -180
      let gm = -100
    else
      let unwrapped = wrapped[start]
      let i = start
      while i < points - 1
        let next = i + 1
        let step = wrapped[next] - wrapped[i]
        if step > 180
          let step = step - 360
        end
        if step < -180
          let step = step + 360
        end
        let unwrapped_next = unwrapped + step
        if (mag[i] - 1) * (mag[next] - 1) <= 0
          let found = found + 1
          let margin = 180 - abs(unwrapped_next)
          if margin < pm
            let pm = margin
          end
        end
        if (abs(unwrapped) - 180) * (abs(unwrapped_next) - 180) <= 0
          let margin = -20 * log10(mag[next])
          if margin < gm
            let gm = margin
          end
        end
        let unwrapped = unwrapped_next
        let i = i + 1
      end
      if found = 0
        let pm = -180
      end
      if gm > 999
        let gm = -20 * log10(mag[points - 1])
      end
    end
    let i_canary = 0
    if $trial > 0
      let i_canary = @m.xleaka.msky130_fd_pr__nfet_01v8[id] + @m.xleakb.msky130_fd_pr__nfet_01v8[id] + @m.xleakc.msky130_fd_pr__nfet_01v8[id]
    end
    echo "code $code trial $trial (canaries $&i_canary A): phase margin $&pm deg, gain margin $&gm dB, crossings $&found"
    let pm_worst = $pm_worst
    let gm_worst = $gm_worst
    if pm < pm_worst
      set pm_worst = "$&pm"
    end
    if gm < gm_worst
      set gm_worst = "$&gm"
    end
  end
end

* load step at code 16
* After the step falls only the bleeder takes VDDAR back down, so the settled value is read 35 us later.
alter gnull gain = 0
alter vskewen dc = 0
alter vskew0 dc = 0
alter vskew1 dc = 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = $supply
tran 20n 80u 0 50n
let before = -1
let loaded = -1
let after = 1e3
let low = -1e3
let high = 1e3
meas tran before avg v(vddar) from=15u to=20u
meas tran loaded avg v(vddar) from=35u to=40u
meas tran after avg v(vddar) from=75u to=80u
meas tran low min v(vddar) from=20u to=40u
meas tran high max v(vddar) from=40u to=80u
let undershoot = (before - low) * 1000
let overshoot = (high - before) * 1000
let settle_error = abs(after - before) * 1000

echo "phase_margin_deg = $pm_worst"
echo "gain_margin_db = $gm_worst"
echo "step_undershoot_mv = $&undershoot"
echo "step_overshoot_mv = $&overshoot"
echo "step_settle_mv = $&settle_error"
rusage all
.endc
.end
