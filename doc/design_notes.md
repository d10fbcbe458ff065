# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix that is in the
design now.

## Controller and co-simulation

- **d_cosim could not open the compiled RTL.** ngspice lowers the case of a `sim_args` path, so Icarus found no
  file and the instance came up with no ports. The compiled file is linked into the run folder under a lowercase
  name (sign-off does this for decks, and the controller test script does it for its own run).
- **Two Icarus co-simulations in one run crashed.** libvvp runs one design per process, and a renamed copy of
  the library is still opened globally. The controller stays in Icarus and the pin driver of the testbenches
  runs under Verilator (ngspice's vlnggen script).
- **Two d_cosim instances with the same `irreversible` value crashed ngspice.** The controller uses 1 and the
  pin driver 2.
- **A Verilator controller next to an Icarus driver printed time-reversal errors.** The roles were swapped as
  above.
- **The first controller co-simulation ran at about 43 s per simulated microsecond.** A transient step of 1 ns
  capped the time step, and buffers on every input added load. The testbenches use a 10 ns step, and the inputs
  enter through the ADC bridges alone.

- **A Verilator pin driver beside the Icarus controller never left reset.** Alone it ran, and so did a build
  made earlier by hand, but the project's build produced no output edges with the controller in the same run,
  and the cause was not found. The testbenches drive the pins from d_source vector files written by
  benches/stimulus.py, on a fixed schedule with room for the slowest calibration.
- **The first read and write run counted 80 of 128 bits** although every word read back right. The expected word
  changed on the same edge as the read strobe, so it was mid-swing where it was sampled. The expected word is now
  set 1 ns ahead of the strobe.
- **A full-array run was killed for lack of memory.** Each full-array ngspice takes 3 to 4 GB with the sky130
  continuous models, and a run started beside CI's eight pushed the machine over 24 GB. Long runs are started
  only when CI is not running.

## Clock request and testbenches

- **A calibration cost about 2,400 clocked cycles.** The controller counted every hold in CLK cycles, and each
  clock edge costs ngspice about 14 time points whether or not anything else moves. The long part of every
  hold is now timed by the always-on hold timer with CLK stopped, CLK_REQ tells the chip around the macro that
  the clock may stop, and a calibration takes about 218 clocked cycles.
- **The testbenches could not follow a clock that stops.** A vector file plays the pins at fixed times, so its
  schedule cannot line up with a clock that restarts at a time set by the analog timer. The pins now come from
  an XSPICE d_state machine clocked by the testbench clock, whose states wait for READY, CAL_DONE or the end
  of the sleep. The testbench clock is a NAND gate fed back on itself and enabled by CLK_REQ, so it costs no
  time points while it is stopped.
- **d_state rejected its state file.** It reads each line into 200 characters, so a long comment line was read
  in two pieces and the second piece failed to parse. The generator keeps every line below 200 characters and
  checks it.
- **The logic bench waited forever for SLEEP_ACK.** It tested the flag at the clock edge that set it, before
  the update, and the clock then stopped because the macro was asleep. The bench samples 1 ns after each edge.
- **ngspice reported time reversal in the Icarus co-simulation after each clock restart.** With the clock
  stopped the time step grows to 10 ns, and a controller output that fell inside such a step made d_cosim cut
  the step back behind the time to which it had already run Icarus. The controller outputs now follow CLK by
  1 ns, which is longer than the steps around a clock edge, so d_cosim never has to cut a step back (wake at tt,
  0 reversals against 2 with 200 ps).

- **A sleep request withdrawn during hold entry waited out the whole timer** with the clock stopped and READY
  low, about 12 us at ss_cold. The hold timer now takes the calibration flag (SKEW_EN) and gives the clock
  back whenever a sleep entry's request falls, and the controller restores at the next edge.
- **The testbench clock left a short low pulse each time it stopped** right after a rising edge, because XSPICE
  gates default to transport delay. The clock gate's delay is inertial.

## Array and canary row

- **A pull-up of L = 0.5 um or more left the 6T cell without two stable states at 0.6 V.** pfet_01v8 has a
  threshold near 1 V at that length. The pull-up is short again.
- **The worst-cell retention voltage at fs_hot was 424 mV** (margin -31 mV), because an L = 0.15 um pull-up
  leaked against the slow NMOS. The pull-up is 0.42/0.25 um.
- **A DC sweep of VDDAR gave wrong retention voltages.** Newton put latches into the wrong state after the write
  steps and after other cells flipped, and gmin stepping scrambled cells. The drv testbench lowers VDDAR in a slow
  transient ramp (4 s for the array, within 2 mV of a 40 s ramp) and stops at the first lost cell.
- **Trapezoidal ringing after long ramp steps knocked idle cells to metastable points** when the canaries flipped,
  which read as a false 546 mV retention voltage at ff_hot. The ramps use Gear integration, and the skew bias is
  off while the array is ramped.
- **The temperature loop of the drv testbench never changed the temperature**, because its loop variable `temp`
  is also an ngspice option. The variable is `tc`.
- **A canary at one leaker unit took more than 10 us to flip**, because QB rose through a weak 0.84/0.3 um
  pull-up. The QB-side pull-up is short, the QB-side pass gate and pull-down are stronger, and the leaker unit is
  0.5/4 um.
- **The highest first canary failure reached 0.92 V** (sf at 0 C), above the 0.86 V range. The Q-side pull-up was
  tuned down.
- **The sense amplifier kicked back onto the bit lines** because its tail fired on SAE before the always-on
  isolation gate rose. The tail is driven from the isolation gate.
- **KLU stalled the static testbenches** (over 5 min on a drv deck that Sparse runs in 6 s). The drv, canary flip
  and column hold decks select Sparse in their control section.

## Hold timer

- **A MIM timing capacitor spread the timer length from 7.3 us at ff_hot to 15.9 us at ss_cold.** The cap
  corner moves the MIM capacitance by about 11% in the same direction as the bias level and the bias resistor.
  The capacitor is four NMOS gates, whose charge at the threshold falls where the threshold rises, and the
  length runs from 7.65 to 11.64 us (hold_timer at the five corners).
- **An off pfet_01v8 of 0.84/0.15 um leaks about 21 nA at ff_hot.** The timer's logic PMOS are pfet_01v8_hvt,
  and the timer draws at most 0.33 nA once it has ended.
- **The DONE latch fell back while START was still high.** ngspice flipped the cross-coupled NOR pair in one
  large step, and the mirror cut removed the latch's own set input. There is no latch now. Once the detector
  trips, the ramp is pulled to VDD, so the timing capacitor holds DONE and only START clears it.
- **DONE chattered on its rising edge.** The detector node is a few fF driven by about 100 nA and took kicks
  from the mirror cut. A Schmitt trigger and 75 fF on the node fixed it.
- **DONE pulsed high while VDD came up**, because the detector node lagged VDD. The DONE stage is gated by START.
- **Four series-pair sink units kicked NBIAS by 22 mV at each START.** A single series pair halves the coupled
  charge (12 to 15 mV).

## Columns

- **The per-column HOLD gates leaked 3.1 uA from VDD at ff_hot in hold.** An off pfet_01v8 leaks about
  23 nA/um at ff, 70 C and 1.98 V. One shared column_gate driver cut this to 1.9 uA, and HVT devices for every
  PMOS that is off in HOLD (the DOUT clamp's ISO device included) brought it to 1.5 nA (column_hold at ff_hot).
- **The canary testbenches ran the leakers about 15% below the macro's current.** drv and canary_flip mirrored
  the leakers from a resistor and diode of their own, not from the regulator's bias string. A leaker unit drew
  48.6 nA against 57.3 nA at tt, so the canaries failed 8 to 12 mV low and flipped 10 to 15% late. Both
  testbenches take NBIAS from the regulator now.
- **Adding devices to a mismatch testbench moved its worst sample by about 10 mV**, because mismatch is drawn
  device by device and every sample became a different die. Before-and-after comparisons of a bias change use
  the nominal canary_flip figures.

## Retention loop

- **A bias mirror gave half its intended current.** A W = 2 um device against a W = 1 um unit is not twice the
  current, because the kit bins its models by width. Mirrors are built from repeated unit devices.
- **The first stage of the error amplifier went into triode at code 0** (14.6 mV offset), because the second-stage
  gate needed 0.57 V against a 0.625 V tail. The second stage runs at a lower current density.
- **At code 0 with a 4 uA load the first stage railed** (loop gain 0.018). The header is eight times the load
  diode and the second stage has four units.
- **Cc returned to the first-stage mirror diode oscillated at about 800 kHz.** The Miller current reaches the
  first-stage output through a pole at gm(diode)/Cc, which sat at the unity-gain frequency gm(input)/Cc, so the
  phase lead was about 20 deg. The inherited path (first stage, NMOS gain device, PMOS diode, header) had no Cc
  placement that was both stable and fast. A symmetrical OTA now drives the header gate directly, so the header
  is the second stage, and Cc (2 pF) with Rz (about 600 kohm) runs from VDDAR to the header gate. That wraps the
  header's own inversion, so the Miller loop is negative.
- **DC solves of the closed loop fell back to gmin stepping** and the res_xhigh_po model printed range errors in
  direct Newton. The accuracy testbench steps the code in a transient instead.
- **The loop-gain bench read L = -173 at DC** with the H/(1 - H) method, because of finite CMRR. The loop gain is
  taken by cancelling the header gm instead.
- **The comparator never tripped at ff_hot**, because its pair output stayed below the tail (about 0.6 V at
  code 0). It is a symmetrical comparator now, with a rail-to-rail output.
- **The comparator tripped 60 to 100 mV above VDAC with a delay of 40 to 50 ns.** A 4:1 width ratio did not give
  the intended offset, and the SENSE diode started from 0 V. A 2:1 ratio, standing diode currents and a 2 uA tail
  fixed both.
- **The discharge started about 1.5 us late.** Switching a large current-source gate onto the bias line kicked it
  to VDD. The discharge sources are switched at short length.
- **At hold entry Cc lifted the header gate to 2.1 V, and at release the gate stepped by 70 mV.** The replica now
  holds both the header gate and the Cc side of Rz while DIS_EN is high.
- **The error amplifier starved after the comparator tripped**, because the falling VDDAR dragged the tail
  through the gate-to-well capacitance of the input pair. The pair's n-well is on VDD.
- **The header-gm loop break read a phase margin of -58 deg** for a loop that was stable in transient, since the
  path through the amplifier and Cc is a positive loop once the header gm is cancelled. The loop is broken at the
  amplifier's feedback input gm.
- **The amplifier offset was about 11 mV sigma**, shared by the pair and both mirrors. Each is 32 to 64 um2 now.
- **The hold settle error was 18 to 74 mV** with VDDAR at 8.8 pF. The decap is two units.
- **With a 200 to 300 nA tail the header gate wound up and the hold undershoot reached 11 to 23 mV**, while at
  100 nA fs_hot settled too slowly. The tail is 160 nA, which is a compromise.
- **The hold testbench took 330 to 600 s** with clocked kit flops and then a transmission-line delay. It uses an
  RC delay and a kit latch for the controller's synchroniser delay.
- **hold_undershoot missed at ff_hot (13.8 mV).** The idle NMOS mirror diode of the amplifier had no current
  during the discharge and recovered slowly after release, so VDDAR was still 5 to 15 mV low at the settle point.
  A 50 nA standing feed into both mirror diodes and a 220 nA tail fixed it (2.5 mV at ff_hot).
- **The canary leakers draw more than the loop was first tuned for** (about 2.4 uA at the default SKEW and 5.6 uA
  at seven units, against 1.3 uA). The stability testbench uses 6 uA now, and the loop holds 13.6 dB of gain
  margin at ss_cold.

- **The first long wake run reported eight wrong bits.** It took the first clock edge after DOUT1 rose as the
  valid point, but DOUT shows the output latch's power-up word as soon as ISO falls, before the first read. The
  testbench now takes the first edge after the sleep request falls at which the whole word is right.

- **Released at the trip, the header gate jumped about 100 mV and VDDAR fell 23 mV below code 16 at tt.** The
  discharge had saturated the amplifier, and its slew current crossed Rz as soon as the gate was let go. While
  parked, the amplifier input now sits on VDAC, so the amplifier leaves the discharge balanced.
- **Moving the amplifier input to VDAC at DIS_EN put VDAC 270 mV high**, still 18 mV high 0.6 us later, because
  the input gate came down from VDD and dumped its charge into the DAC tap. The input stays on VDAC from REG_EN
  low until the trip.
- **With the bias started at REG_EN, VDDAR rose 90 mV above the code after the trip.** The amplifier's PMOS mirror
  starts from VDD and needs about 3.5 us, longer than a discharge. The bias and the amplifier run at all times.
- **At ss_cold and code 31, VDDAR undershot by 36 mV.** At DIS_EN the replica pulled Cc from VDD and dragged VDDAR
  down at up to 4.6 V/us, so the comparator delay cost 60 mV. Cc is parked from REG_EN low.
- **After the trip, VDDAR crept 5 to 20 mV above the code**, because the Cc current of the discharge ran through
  the replica. Four bias units feed the Cc side during the discharge, and only that side is held.
- **Switching the replica off at the trip kicked SKA, SKB, SKC and NBIAS down by about 25 mV**, which cut the
  canary load and lifted VDDAR by up to 25 mV. The replica runs until DIS_EN falls.
- **The preset ran 19% strong at fs_hot and 13% weak at ss_cold with seven units**, because a W1/L1 device tracks
  the L = 4 leaker poorly at fs. The canary part mixes W1/L1 and W0.5/L1 devices, with counts set on the hold
  testbench.
- **At ff_hot the trip latch stayed half set and VDDAR fell to 0 V.** Switched off by the latch, the comparator
  dropped its output before the latch had flipped. The comparator stays on for the whole timed hold.
- **reg_late stayed low at ff_hot because its res_xhigh_po sat at 4 kV**, a false operating point of the poly
  model. The comparator's arming delay is a bias current into a MOS capacitor.
- **Hold cases started with VDAC at 0.077 V or 2.3 V**, and one run stopped on a power overflow in the bias
  string, both false operating points of the poly string after gmin stepping. The hold, regulator_dc and
  regulator_ac testbenches set nodesets on every DAC tap and on the bias string.
- **regulator_dc with the array read 1.15 uA of load instead of 2 nA and took 8 minutes a run.** An operating
  point leaves symmetric bitcells metastable, and every closed-loop operating point fell back to gmin stepping.
  The cells start from an initial condition and the codes step in one transient.
- **The skew lines pulled NBIAS down by 11 to 42 mV when calibration started,** and the leaker current needed 6 to
  10 us to come back within 10%, so the first trial ran with weak leakers. The controller lets one timer length
  pass with the clock stopped between SKEW_EN and the first trial.

## Simulation cost

A whole-loop run is budgeted by its clocked cycles, since each clock edge costs ngspice time points whether or
not anything else moves. Figures are from `rusage all` at the end of each run, one thread, on the 8-core
machine while other runs shared it.

| Run | Clocked cycles | Time points | Points a clocked cycle | Points a timed hold | Seconds |
|---|---|---|---|---|---|
| search at tt, first cut (6 us cut of the run) | 300 | 8,806 | 29 | | about 480 |
| search at tt, first cut (whole calibration, estimated) | about 2,400 | about 70,000 | 29 | | about 3,600 |
| search at tt, timed holds, intermediate regulator | 242 | 14,563 | 27.5 | about 1,100 | 628 |
| search at tt, timed holds, final regulator | 234 | 14,190 | | | 685 |
| wake at ff_hot, timed holds | 81 | 4,378 | | | 255 |
| sleep at tt, full array | 18 | 2,208 | | | 160 |
| rw at ff_hot, full array | 34 | 2,422 | | | 225 |

- The first-cut rows are the review's measurement of the search testbench cut to 6 us and its extrapolation.
- In the search with timed holds about half of the points fall in the seven timed holds (1,050 to 1,350 each,
  most of them in the discharge and the settling, about 10 a microsecond in the exposure) and half in the 242
  clocked cycles. Iterations are about 4.4 a point, and device evaluation is three quarters of the time.
- The whole-loop testbenches print clocked_cycles and time_points, and CI prints a table of both with the run
  time of every whole-loop run.

## Open

- **The testbench clock stuck low after a sleep entry** in the search testbench at fs_hot (CI run): SLEEP_ACK
  stopped the clock 1.5 ns after a rising edge, the pending fall 10 ns later was not cancelled although the
  clock gate's delay is inertial, and the clock stayed low when CLK_REQ rose again 5 us later, so the run
  reached its 200 us limit without finishing. The macro testbench at tt and the search at the other corners
  restarted after the same kind of stop. The inertial delay came in for review case 27. The likely fix is
  transport delay again, whose short low pulse is harmless, or a clock gate that holds its own state.
- **Four of the ten retention runs stopped in their search's operating point** (CI run: tt sample 1, ss_cold
  sample 2 and sf_hot samples 1 and 2). Gmin and source stepping failed and ngspice printed values out of range
  for the poly bias string, the false operating point of res_xhigh_po that the regulator testbenches avoid
  with nodesets on every DAC tap and on the bias string. The whole-loop decks have no such nodesets yet. One
  of them (ss_cold sample 2) then ran its calibration from that state and slept at 1.26 V.
- **The canaries sit far above the array.** The first canary fails 150 to 290 mV above the worst cell at the
  default SKEW (drv), so the loop sets VDDAR at 480 to 760 mV over corners, well above the array's floor.
- **The controller draws no current in the sleep testbench**, since it is RTL in co-simulation.
