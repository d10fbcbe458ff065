* canary_flip: time for a canary held 20 mV below its static failure voltage to flip

.include ../cells/canary_cell.spice
.include ../cells/skew_bias.spice
.include ../cells/dac.spice
.include ../cells/error_amp.spice
.include ../cells/comparator.spice
.include ../cells/regulator.spice

* SUPPLIES
vdd vdd 0 {vdd}
vvref vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 1p

* LEAKER BIAS FROM THE REGULATOR
* The leakers mirror the regulator's own NBIAS, with SKEW_EN high as in a calibration and REG_EN and
* DIS_EN low. The regulator's VDDAR port sits on the ramped supply as in the macro, and the ramp
* source takes up whatever the regulator passes into it.
vlow low_source 0 0
rreg_en low_source reg_en 1k
rdis_en low_source dis_en 1k
rcode0 low_source d0 1k
rcode1 low_source d1 1k
rcode2 low_source d2 1k
rcode3 low_source d3 1k
rcode4 low_source d4 1k
xdac vref d0 d1 d2 d3 d4 vdac vdd 0 dac
xreg vdd 0 vref vdac vddar reg_en dis_en skew_en nbias cmp ska skb skc regulator

* SKEW SELECT
vsel0 sel0 0 0
vsel1 sel1 0 0
bskew0 skew0_src 0 v = {vdd} * v(sel0)
bskew1 skew1_src 0 v = {vdd} * v(sel1)
rskew_en vdd skew_en 10k
rskew0 skew0_src skew0 10k
rskew1 skew1_src skew1 10k
xskew nbias skew_en skew0 skew1 ska skb skc skp vdd 0 skew_bias

* WRITE Q=1, THEN LOWER VDDAR
vddar vddar 0 pwl(0 0.95 0.5u 0.95 65.5m 0.2)
vword word_src 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0)
rword word_src wl 1k
vforce force 0 pwl(0 1 0.3u 1 0.31u 0)
bbl bl_src 0 v = v(vddar)
bblb blb_src 0 v = v(vddar) * (1 - v(force))
rbl bl_src bl 1k
rblb blb_src blb 1k

* CANARY
xcanary bl blb wl vddar 0 vdd ska skb skc skp canary_cell
bflag 0 canary_lost i = u(v(xcanary.qb) - v(xcanary.q))
rflag canary_lost 0 1

.control
* Sparse 1.3 replaces KLU, which stalls on the slow ramp.
set num_threads=1
option noinit method=gear sparse
save vddar canary_lost
let static_fail = 0 * vector(4)
let flip = 0 * vector(4)
foreach skew 0 1 2 3
  alter vsel0 dc=0
  alter vsel1 dc=0
  if $skew = 1
    alter vsel0 dc=1
  end
  if $skew = 2
    alter vsel1 dc=1
  end
  if $skew = 3
    alter vsel0 dc=1
    alter vsel1 dc=1
  end

  * static failure, slow ramp
  alter @vddar[pwl] = [ 0 0.95 0.5u 0.95 65.5m 0.2 ]
  delete all
  stop when v(canary_lost) > 0.5
  tran 0.2m 65.5m
  let last = length(time) - 1
  if last > 0
    if canary_lost[last] > 0.5
      let static_fail[$skew] = (vddar[last] + vddar[last - 1]) / 2
    end
  end

  * hold 20 mV below it
  * A canary that never failed in the ramp is held at 0.18 V and is expected
  * not to flip, which reports the 10 us sentinel.
  let hold = static_fail[$skew] - 0.02
  if hold < 0.18
    let hold = 0.18
  end
  alter @vddar[pwl] = [ 0 0.95 0.5u 0.95 0.6u $&hold 10.6u $&hold ]
  delete all
  stop when v(canary_lost) > 0.5
  tran 10n 10.6u
  let last = length(time) - 1
  if canary_lost[last] > 0.5
    let flip[$skew] = time[last] - 0.6u
  else
    let flip[$skew] = 10u
  end
end

* FIGURES
let flip_us = 1e6 * vecmax(flip)
let flip_1u_us = 1e6 * flip[0]
let flip_3u_us = 1e6 * flip[1]
let flip_5u_us = 1e6 * flip[2]
let flip_7u_us = 1e6 * flip[3]
let static_1u_mv = 1000 * static_fail[0]
let static_7u_mv = 1000 * static_fail[3]
echo "static_1u_mv = $&static_1u_mv"
echo "static_7u_mv = $&static_7u_mv"
echo "flip_1u_us = $&flip_1u_us"
echo "flip_3u_us = $&flip_3u_us"
echo "flip_5u_us = $&flip_5u_us"
echo "flip_7u_us = $&flip_7u_us"
echo "flip_us = $&flip_us"
rusage all
.endc

.end
