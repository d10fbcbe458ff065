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
  gates default to transport delay. An inertial delay on the clock gate removed the pulse but then left the
  clock stuck low after a sleep entry (search at fs_hot and retention at ff_hot sample 1 in the CI run at
  commit a6942eb), so the pending fall was not cancelled as expected. The clock now stops through a run flag
  that CLK_REQ sets at once and that is cleared only at a falling edge of the clock, as behind a latch-based
  clock gate. A stop therefore never cuts a pulse short, and the macro sees one more cycle after CLK_REQ falls
  (246 clocked cycles for a search against 237). Both runs finished after the change.
- **Four retention searches stopped in the operating point** (tt sample 1, ss_cold sample 2, sf_hot samples 1
  and 2 in the same CI run). Gmin and source stepping failed with the poly bias string's resistor model out of
  range, the false operating point that the regulator testbenches avoid with nodesets. The harness then set the
  same nodesets on every DAC tap and on the bias string. The searches finished after that (every search in the
  CI run at commit 046b1fc), but the full-array part of retention at tt samples 1 and 2 and ss_cold sample 2
  still had not finished when the bench's 45 minutes ran out, in that CI run and twice in `signoff sim`.
- **The full-array operating point never ended under sign-off's ngspice settings.** The same deck read 256 of
  256 in about 700 s when ngspice ran it without sign-off's start-up file, so it was rerun with that file (HSPICE
  compatibility, `ngbehavior=hsa`) and its messages read: gmin and source stepping failed, the transient
  operating point succeeded, and the whole sequence began again at each of XSPICE's alternations between the
  analog and the event-driven solution, about five minutes each. Nodesets on the internal nodes of all 64 poly
  resistors did not help (gmin stepping still put the resistor's voltage coefficient out of range), and a
  transient operating point alone, with gmin and source stepping skipped, failed with a time step too small.
  The retention testbench then held the supply and the reference at 0 V at the operating point and ramped
  them from 20 ns to 120 ns, as at power-up, with its driver starting at 300 ns (now in harness.inc for every
  whole-loop testbench). The operating point was then found in one gmin pass, and retention at tt sample 1
  read 256 of 256 in 695 s (6,205 points, with and without the nodesets). Its hard limit is now 40 us instead
  of 200 us, so a run that never sees the handshake ends with no bits counted instead of running out its time.
- **Powered up, the search at sf_hot fell into a false state of the DAC's poly string.** With every whole-loop
  testbench powered up (CI run at commit ba98772, stopped once this was seen) the search at sf_hot ended at
  code 2 with the loop set at 964 mV and five band misses, and the search of retention at sf_hot sample 1
  ended in CAL_FAIL after two trials whose canaries flipped at once. Rerun with the DAC taps saved, sample 1
  showed VREF driven from 1.2 V to 5.7 V within 7 ns of the controller's first code (0 to 31 at the first
  clock edge under reset), two taps at about -91 V and +128 V, and NBIAS at 0.67 V instead of 0.53 V, so the
  hold timer ran 2.1 us and the leakers flipped every canary. The kit's res_xhigh_po body resistance has a
  voltage term, 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with bp2 = -0.1228, that turns negative above about
  144 V across one DAC unit (l = 22.5 um), and a Newton step at the code change reached that branch, where the
  unit is a source. The state is no property of the circuit. Holding the controller in reset from 5 ns, so
  that the code rose with the supply, only moved the fall to the ramp (a tap at 7.4 V at 60 ns). The search,
  wake, sleep, rw and macro testbenches therefore kept their supplies up from the operating point, as in
  every run before, in which no search fell into the state; the retention testbench powered up. The search,
  retention, macro, wake and sleep testbenches then printed vref_max_mv and counted a run whose VREF rose
  above 1.25 V as unfinished, so a run in the state failed its row instead of passing falsely (sleep at tt:
  1199.3 mV, `signoff sim`).
  In the CI run at commit df6d55a the powered-up retention run at ff_hot sample 1 fell into the state during
  the ramp the other way: VREF at -4.36 V and NBIAS at -0.43 V (rerun with those nodes saved), so the hold
  timer never ended, the clock stayed stopped after the sleep request and the run read no bits. The guard
  then checked only the upper side, so this run was caught by its stopped clock, not by the guard. The fix
  is the next entry.
- **The DAC string is now res_high_po, and every whole-loop testbench powers up.** Both the false state
  and the error messages came from the behavioural body resistance of res_xhigh_po: its voltage term turns
  negative above about 144 V across a unit, and its squared term overflows when a Newton step in gmin
  stepping puts a huge voltage across it. In the kit's ngspice models res_high_po is a plain linear resistor
  (a DC sweep from -301 V to +299 V across one unit read 34.1 kohm throughout, against a res_xhigh_po unit
  that went negative beyond about 150 V). The 60 units are now res_high_po, w = 0.69 um and l = 70.2 um, the
  same 33 kohm each, so the string still draws 0.6 uA and each tap keeps its voltage; the DAC's tap error
  under mismatch is 0.21 to 0.30 mV at tt (regulator_dc, 5 samples, `signoff sim`). The string's area grows
  from about 1,900 to about 2,900 um^2. The first runs after the change (`signoff sim`, one bench at a time)
  all ran clean: drv at ff_hot, 5 samples, among them samples 1 and 4 that had stopped on the message; the
  searches at tt (661.37 mV) and sf_hot powered up (621.24 mV, the run that had fallen into the false state);
  retention at tt sample 2 (256 of 256, the search that had stopped on the message) and at ff_hot samples 1
  and 2 (256 of 256 each, sample 1 the run that had read 0 bits). With the supplies up at the operating point,
  the full array still failed gmin and source stepping at tt sample 1 and fell back to a transient operating
  point at every XSPICE pass, with no error message, while every powered-up run found it in one dynamic gmin
  pass. The supplies of every whole-loop testbench therefore ramp up from 0 V after the operating point
  (harness.inc), the nodesets on the DAC taps and the bias string are gone from the harness (and those on
  the DAC taps from the hold and regulator testbenches), and the VREF guard, one file (vref_guard.inc)
  that the five testbenches include, checks both sides after the ramp: a run whose VREF leaves 1.15 to
  1.25 V counts as unfinished. In the CI run at
  commit 509cb47 every run ended without an error message, all ten retention runs read 256 of 256, all 25 drv
  runs gave a margin (worst 99.4 mV, fs_hot sample 4), and VREF stayed within 1,198.5 to 1,199.7 mV after the
  ramp in every whole-loop run.

## Canary tracking

- **The canaries failed 163 to 302 mV above the worst cell** at the default SKEW (drv, CI run at commit
  509cb47), so the loop set VDDAR 480 to 760 mV over corners. Two causes. The leakers sank about 50 nA a unit
  from NBIAS, so a canary failed where its pull-up could carry that current, near the pull-up's threshold,
  while the array's worst cell fails in deep subthreshold. And the canary was skewed on its high node only,
  while at fs_hot the worst cell loses its low node (fast pull-up leakage against a slow pull-down), so the
  canary fell furthest below the array exactly there (163 mV against about 280 mV elsewhere).
- **Fix.** The canary is skewed on both nodes, as a mismatched cell is. Its high node still carries NMOS
  leakers, now at a few nA a unit from a wide NMOS diode in skew_bias (1/80 of one NBIAS unit), and its low
  node takes a PMOS source of about 4 nA from VDD, mirrored from a PMOS diode in skew_bias (SKP). Both are
  off outside calibration. The two skews add, since each closes one lobe of the cell's butterfly, and the
  canary's pull-down and access devices on the low side were cut to a third (W = 3 and 1.5 um) so that the
  low node moves fast once the cell gives way. SKEW[1:0] now selects 4, 5, 6 or 7 leaker units, because a
  canary that moves 2 to 12 mV a setting is easier to place between the 40 mV floor and the array than one
  that moved 70 mV between its first two settings. The settings act on the high node only, so they move the
  canary least where its low node sets the failure (fs_hot). The regulator's preset replica was rescaled to the new units
  (and its bleeder part cut from 4 to 2.5 unit devices, because the preset ran 5.9 mV over the code at
  ss_cold once the canary load had all but gone).
- **The drv testbench now resolves about 2 mV.** Its ramps are capped at 0.15 ms (canaries, 11.5 mV/ms) and
  14 ms (array, 0.14 V/s), and each failure is read at the midpoint of the last step, so both the first
  canary and the worst cell are read within about 1 mV. It also prints each setting's first failure at 0 and
  70 C.
- **The default setting's margin is still above 100 mV**, the project's own canary_tracking row. A canary
  that fails close to the array's floor fails where its devices carry little current, and the time that it
  takes to flip grows about e-fold for every 35 to 40 mV that its failure voltage is lowered, because its
  node capacitance scales with the same devices that carry the current. The canary_flip_time row (2 us at
  20 mV below the static failure, which the hold timer's exposure needs) therefore sets the lowest margin
  that this canary can reach. Three attempts are recorded below, each with `signoff sim` on drv and
  canary_flip.

| Attempt | Skew | Default margin (drv) | Slowest flip (canary_flip) |
|---|---|---|---|
| 1 | leakers at 1.3 nA a unit (4 to 7 units), PMOS source of 5 nA on the low node, canary as before | 58 to 149 mV (sf_hot 47 mV at SKEW 0) | 2.68 us at ss_cold |
| 2 | leaker gate from a pfet_01v8_lvt diode, so the leak follows the PMOS threshold less the NMOS one, with a 1.7 nA source; low-side devices cut to a third | 53 to 73 mV at tt (5 samples); 47 to 62 mV over corners without mismatch | 3.7 to 5.6 us at tt, ss_cold and fs_hot |
| 3 | as attempt 2 with the 5 nA source | 72 to 105 mV over corners without mismatch | 3.1 us at tt, 2.1 us at ss_cold |
| design | as attempt 1 with the low-side devices cut to a third and a 4 nA source | see the table below | 1.73 us at ss_cold |

The design's tracking, drv with 5 samples at every corner (`signoff sim`, before the CI run). Worst cells and
margins are the range over the samples, canary failures their mean, all in mV. The margin takes the lower
canary of 0 and 70 C against the higher cell, since calibration and sleep can be at different temperatures.

| Corner | Worst cell, 0 C | Worst cell, 70 C | First canary, 0 C (SKEW 0 / 1 / 2 / 3) | First canary, 70 C (SKEW 0 / 1 / 2 / 3) | Margin, default | Margin, every setting |
|---|---|---|---|---|---|---|
| tt | 237 to 250 | 152 to 168 | 525 / 535 / 544 / 551 | 374 / 378 / 382 / 386 | 124 to 138 | 120 to 133 |
| ss_cold | 282 to 294 | 138 to 154 | 551 / 561 / 569 / 576 | 402 / 407 / 410 / 414 | 108 to 126 | 104 to 121 |
| ff_hot | 195 to 207 | 170 to 185 | 497 / 507 / 516 / 523 | 351 / 356 / 360 / 364 | 146 to 159 | 141 to 154 |
| sf_hot | 317 to 332 | 178 to 190 | 605 / 618 / 628 / 636 | 396 / 406 / 415 / 424 | 67 to 87 | 57 to 76 |
| fs_hot | 235 to 247 | 285 to 301 | 506 / 509 / 512 / 515 | 400 / 402 / 405 / 406 | 102 to 116 | 101 to 113 |

- Attempt 2 tracks the array best, since its leak follows the same threshold difference as the worst
  cell's, but its failure is set by the low node alone at four corners, and that side flips slowly.
  Attempt 3 buys speed with current and loses the margin again. The design keeps the constant-current skew
  of attempt 1 with the faster low side, which is the lowest margin found with every flip within 2 us.

## Array layout

- **A poly contact too close to p-diffusion.** Magic's rules keep a poly contact 0.235 um from p-diffusion,
  which the first bitcell pitch of 5.04 um broke. The pitch is now 5.13 um, with no change to the bitcell's
  devices.
- **The dummy columns could not take a grounded word line**, since the word-line poly runs through them. Their
  word line is the row's, with the bit line on VDDAR and the complement on VSS, so a write leaves no DC fight.
  The dummy rows have their word lines on VSS. The dummies beside the canary row are canary cells, so the
  dummy count does not change with the canary's height.
- **The extracted array lost 14 to 19 cells at tt and 128 at ff_hot when VDDAR returned in 0.2 us**, in the
  array's own hold testbench with 50 ns steps and no breakpoint inside the return. Every cell held with a
  2 ns step, so the loss was the integration, not the cells. The testbench puts a point every 10 ns in the
  return. The whole-loop testbenches cap the step at 20 ns (10 ns in rw), and retention read 256 of 256 on
  the extracted array at tt, samples 1 and 2 (`signoff sim`, 722 s for the full-array part of sample 1).
- **The static testbenches slowed down on the extracted netlist.** drv took about 11.5 minutes a run on the
  extracted array against about 4 minutes on the schematic, with the machine similarly loaded, because every
  wire piece is a node of its own. drv and regulator_dc hold the array at DC, where wiring capacitance plays no
  part, so they take the schematic array under the name array_schematic, which make builds from
  cells/array.spice.

## Code lines, reset and regulator resistors

- **A DAC code line sat at 0.5 V while the controller drove it high.** In a retention search at sf_hot with
  another mismatch draw (`signoff sim --seed 7`, sample 70002), DC1 stayed at 0.50 V from 0.5 us to the end
  while its bridge output was at 1.62 V, and VDAC followed code 13 instead of 15. The kit buffer was not at
  fault: 800 sky130_fd_sc_hd__buf_2 under mismatch at sf and 0 C all sat at their rails. The DAC's two code
  inverters wrote their true output to a node named d1, which SPICE folds onto the port D1, so each code buffer
  was a latch that the controller's buffer had to overpower. At sf the kit buffer's slow HVT pull-up lost to
  the latch's fast NMOS and drew 160 uA into it. The select lines are now sel0 to sel4 and sel0_b to sel4_b,
  and the same deck, rerun with the corrected DAC, held DC1 at 1.62 V. A check over every subcircuit of cells/
  found no other port that an internal node shadows. Every whole-loop testbench now fails a run in which a DAC
  input spends more than 20 ns between 20% and 80% of VDD, or VDAC is more than 10 mV from the code that the
  controller drives when a hold timer ends or a restore begins (benches/guards.inc).
- **A reset inside a hold released the array.** An asynchronous reset turned PGH and PSW on and released HOLD
  and ISO at once, and READY could rise before VDDP had had its restore cycles. Reset now holds the macro in
  its sleep state (HOLD and ISO on, PGH and PSW off, the regulator on at RESET_CODE, discharge off), and its
  release runs the restore sequence before READY. The regulator can only raise VDDAR in reset, so the array
  keeps its data through a reset. The logic bench covers a reset in a trial hold, in sleep and with SLEEP held,
  and the co-simulation test a reset in a trial hold and in sleep (24 of 24 checks).
- **The regulator's last res_xhigh_po overflowed.** A search with another mismatch draw at sf stopped on
  "out of range for ^" in the zero resistor, the failure that moved the DAC string to res_high_po. The bias
  string is now 16 res_high_po units of 382 kohm (w = 0.35 um, l = 382.6 um) and the zero resistor two of 299
  kohm, to the same resistance at tt (a DC sweep read 1.5266 Mohm for the old bias unit and 0.9949 kohm/um
  plus 0.97 kohm for res_high_po at w = 0.35 um). A .noise run of two units read 1.573 uV over 1 kHz against
  1.573 uV from 4kTR, so the string makes its thermal noise. The new string has the kit's temperature
  coefficient (0.514e-3/K), which res_xhigh_po loses in ngspice, so the bias current now falls a little with
  temperature: the hold timer runs 7.98 to 11.18 us over the corners against 7.65 to 11.64 us before. Phase
  margin is 67.9 deg and gain margin 21.6 dB at worst (ff_hot), trial overshoot 3.54 mV (ss_cold), and every
  hold row was met at every corner (`signoff sim` of regulator_ac, hold and hold_timer).
- **VDDP was given 400 ns to rise and took under 1 ns.** The periphery header (600 um) brings VDDP to 95% of
  VDD 0.67 ns after PGH_EN at ss_cold and 0.51 ns at ff_hot (wake testbench with VDDP saved, `signoff sim`).
  The restore now waits 2 cycles for VDDP instead of 20, which takes 18 cycles off every restore and brings
  the wake-up at tt from 0.58 us to 0.22 us.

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
| search at tt, clock stopped behind a run flag | 246 | 15,509 | | about 1,000 | 757 |
| search at ss_cold, clock stopped behind a run flag | 246 | 16,741 | | | 629 |
| macro at tt, clock stopped behind a run flag | 324 | 19,355 | | | 1,165 |
| wake at tt, clock stopped behind a run flag | 81 | 4,793 | | | 342 |
| sleep at tt, clock stopped behind a run flag | 18 | 2,074 | | | 160 |
| rw at tt, clock stopped behind a run flag | 34 | 1,953 | | | 244 |
| retention at ff_hot, full-array part, samples 1 and 2 | | | | | 611 and 581 |
| retention at tt sample 1, full-array part, supplies ramped from 0 V | 96 | 6,205 | | | 695 and 719 |
| search at tt, CI at commit df6d55a | 246 | 15,518 | | | 766 |
| retention's full-array part, powered up, 7 runs, CI at commit df6d55a | 96 | 5,894 to 6,331 | | | 523 to 588 |
| macro at tt, CI at commit df6d55a | 324 | 19,321 | | | 1,520 |
| wake, 5 corners, CI at commit df6d55a | 81 | 4,539 to 4,904 | | | 282 to 329 |
| search at tt, linear DAC, 10 ns cap, supplies up | 246 | 15,437 | | | 497 |
| search at tt, linear DAC, 20 ns cap, supplies up | 246 | 11,288 | | | 406 |
| search at tt, linear DAC, 10 ns cap, powered up | 246 | 15,537 | | | 513 |
| search at tt, commit 509cb47 (linear DAC, 20 ns cap, powered up) | 246 | 11,337 | | | 385 |
| search at ss_cold, commit 509cb47 | 246 | 11,669 | | | 411 |
| retention at ff_hot, samples 1 and 2, commit 509cb47: search | 246 | 10,547 and 10,581 | | | 413 and 420 |
| retention at ff_hot, samples 1 and 2, commit 509cb47: full-array part | 96 | 5,224 and 5,214 | | | 425 and 410 |
| macro at tt, commit 509cb47 | 324 | 15,240 | | | 992 |
| wake at tt, commit 509cb47 | 81 | 4,271 | | | 188 |
| sleep at tt, commit 509cb47 | 18 | 1,404 | | | 89 |
| rw at ff_hot, commit 509cb47 (10 ns cap) | 34 | 2,004 | | | 171 |
| search, 5 corners, CI at commit 509cb47 | 246 | 10,554 to 11,669 | | | 376 to 417 |
| retention's search, 10 runs, CI at commit 509cb47 | 246 | 10,547 to 11,757 | | | 357 to 419 |
| retention's full-array part, 10 runs, CI at commit 509cb47 | 96 | 5,135 to 5,417 | | | 374 to 439 |
| macro at tt, CI at commit 509cb47 | 324 | 15,240 | | | 986 |
| search, 5 corners, CI at commit 714f8dc | 246 | 10,530 to 11,481 | | | 489 to 530 |
| retention's full-array part, extracted array, 10 runs, CI at commit 714f8dc | 96 | 5,128 to 5,366 | | | 705 to 829 |
| macro at tt, extracted array, CI at commit 714f8dc | 324 | 15,099 | | | 1,675 |
| rw, extracted array, 5 corners, CI at commit 714f8dc (10 ns cap) | 34 | 1,951 to 2,004 | | | 279 to 315 |

- The first-cut rows are the review's measurement of the search testbench cut to 6 us and its extrapolation.
- In the search with timed holds about half of the points fall in the eight timed holds and half in the
  clocked cycles (search at tt, 246 cycles, 15,621 points). A timed hold takes exactly one point every 10 ns,
  because ngspice caps the step at the print step of `.tran 10n` when no maximum step is given.
- A larger maximum step does not help as things stand. With 100 ns or 1 us and the loose truncation tolerance
  (xtrtol=7) the discharge overran its trip and the calibration failed (code 31, CAL_FAIL). With the default
  tolerance the run took more points than before (17,524 to 24,838 at 10 ns to 100 ns). Gear integration at
  10 ns gave the same code, loop-set voltage and point count as trapezoidal in 8 % less time (693 s against
  757 s), and was not taken up, since it was run at tt only.
- The rows marked commit 509cb47 and the three before them are `signoff sim` runs, up to eight sharing the
  machine. Newton iterations a point: search at tt 4.50 at 10 ns and 5.03 at 20 ns, macro 5.45, retention's
  full-array part 6.9, wake 6.4, sleep 5.2, rw 6.9. With the res_xhigh_po string the same search at 10 ns
  took 681 s and 766 s in the two CI runs before (15,518 points, seven runs sharing the machine); the linear
  string took 497 s for about as many points, so the old string's behavioural resistors seem to have cost
  about a quarter of the search's time. The two loads of the machine were alike but not the same.
- The CI run at commit 509cb47 took 3,250 s on 8 cores, seven runs at a time, against 4,823 s at commit
  df6d55a. Sign-off starts its runs in the order of the specification's rows, so the macro run started 36
  minutes in, once every other run had started, and ran alone for most of its 986 s. The CI run at commit
  b7a72f4 repeated every figure and time-point count exactly but took 3,591 s: each run was about 15 %
  slower (search at tt 482 s, macro 1,055 s, which started 40 minutes in), so the wall time moves with the
  machine by more than the margin to the 60-minute aim.
- A cap of 20 ns did help, once the DAC string was linear. The search at tt ended at the same code (18) and
  loop-set voltage (661.37 mV) with 11,288 points against 15,437 at 10 ns, in 406 s against 497 s
  (`signoff sim`, six runs sharing the machine), with no band miss and a shortest exposure of 7.27 us against
  6.80 us. The search, retention, macro, wake and sleep testbenches now cap the step at 20 ns. rw stays at
  10 ns, since its clock never stops.
- The CI run at commit 714f8dc took 6,539 s, within the 120 minutes at which a landing fails but far over
  the 60-minute aim. The drawn array's extracted netlist nearly doubled every full-array run for about the
  same time points (more nodes a point), drv's 2 mV steps took each of its 25 runs from about 60 s to 289 to
  398 s, and the crossing runs shared the machine for the last 38 minutes. Bringing CI back within the aim
  is open: the full-array parts are the place to look, since their time points barely moved.
- The whole-loop testbenches print clocked_cycles and time_points, and CI prints a table of both with the run
  time of every whole-loop run.

## Sign-off within its CI budget

The review of commit f853ba4 measured about 540 CPU minutes of sign-off, 104 minutes of wall time on 8 cores,
and a retention run killed for memory. The aims were at most 75 s a drv run, 12 minutes a retention run, 5
minutes a search, 15 minutes the macro run and 60 s a regulator_dc run at tt, and 240 CPU minutes in all. The
figures below are `signoff sim` runs at tt on this machine's 8 cores with up to eight runs sharing it, on the
tree of the commits that follow e7f5fe4. In the CI run at commit 3600538 the sign-off took 338.1 CPU minutes
and 49 minutes of wall time (README, Sign-off cost): retention 908 to 1,083 s a run, drv 76 to 162 s,
search 417 to 455 s, macro 1,405 s, regulator_dc 20 to 56 s.

| Run at tt | Before (review, f853ba4) | After | Aim |
|---|---|---|---|
| search | 246 cycles, 10,530 to 11,481 points, 465 to 485 s | 146 cycles, 8,915 points, 465 s | 300 s, missed |
| retention, search part | 246 cycles, 450 to 509 s | 146 cycles, 8,807 and 9,208 points, 465 and 490 s | |
| retention, full-array part | 96 cycles, 5,359 accepted and 1,024 rejected points (ss_cold), 636 to 1,046 s | 71 cycles, 4,371 accepted and 848 rejected points, 802 s | |
| retention, whole run | 1,093 to 1,555 s | 1,269 and 1,292 s | 720 s, missed |
| macro | 324 cycles, 15,099 points, 1,745 s | 191 cycles, 11,588 points, 1,615 s | 900 s, missed |
| drv | 250 to 310 s | 92 and 103 s (array deck 77 and 88 s, canary deck 15 s) | 75 s, missed |
| regulator_dc | 130 to 190 s | 34 and 38 s | 60 s, met |
| rw | 273 to 303 s | 36 cycles, 1,869 points, 319 s | |
| wake | 205 to 224 s | 39 cycles, 1,939 points, 117 s | |
| sleep | 150 to 156 s | 215 s | |

- **Fewer clocked cycles.** The VDDP wait of 2 cycles instead of 20 (Code lines, reset and regulator
  resistors) takes 18 cycles off every restore: seven in a calibration, one in each sleep. Reads follow each
  other one a cycle, with DOUT checked at every strobed edge (benches/read_checks.inc), instead of two cycles
  a read. The whole-loop decks read only the kit cells that the controller's bridge uses (one,
  sky130_fd_sc_hd__buf_2) instead of the whole library, which took the retention deck from 695,430 to 679,871
  lines: the extracted array's parasitics are nearly all of it, and the run still takes 3.2 GB.
- **Retention preset in sleep, not taken up.** The issue's way was to start the full-array part in sleep with
  the array preset by `.ic` and VDDAR at the searched code. That needs the supplies up at the operating point,
  and the full array's operating point then spent more than 14 minutes in gmin stepping before the run was
  stopped, as the supplies-up operating point had failed before (Clock request and testbenches). A preset
  with the supplies ramped from 0 V cannot hold: the cells and VDDAR discharge as the supply starts at 0 V.
  The part therefore still writes, sleeps, wakes and reads, with the cycles above cut. Its cost is the
  extracted array's 21,878 equations: 0.18 s a time point, 30,028 Newton iterations for 4,371 points.
- **The search and the macro run miss their aims** by the cost of a time point, 52 ms on the reduced array
  and 0.14 s on the extracted one, at about 30 points a clocked cycle and one point every 20 ns of a timed
  hold. A larger step in the holds overran the discharge trip before (Simulation cost). Nothing else was tried.
- **drv** ramps the canaries in a deck of their own (benches/drv_canary.sp, the canary row with its two
  dummies, the DAC, the regulator and the skew bias, 15 s), since the 256 data cells played no part in the
  canary ramps but cost each of them their devices. The array deck keeps the netlist that it had, so each
  mismatch sample draws the same data cells: drv_cell_mv at tt read 258.07 and 252.79 mV for samples 1 and 2
  before and after the split. The canaries are drawn anew, and margin_default_mv at tt reads 117.6 and 134.8
  mV. The loss counters of both decks come from benches/drv_counters.py. The coarse ramp that brackets each
  failure and a fine ramp over the bracket were not built; the array deck's four ramps at 2 mV steps are
  the 77 to 88 s that miss the aim.
- **regulator_dc, seven attempts.** (1) The supplies ramped and the codes swept up: codes 0 to 3 came out
  32 to 252 mV off, since VDDAR could not fall to them. (2) Ramped at code 31 and swept down: 4.13 and 6.34 mV
  at tt, as before, but 15,000 iterations and 215 s. (3) Ramped with a discharge pulse: 22 to 260 mV off.
  (4) Every latch given its state, the 86 dummy cells too: the operating point fell to 231 to 650 iterations,
  but the transient's 3,700 iterations at 25 ms each still took 101 to 185 s. Left free without mismatch, the
  48 cells of the dummy rows sit at their metastable point, and at ff_hot they drew 12 nA more than the
  stored array at 0.30 V (22.8 against 10.6 nA). (5) Codes 2 us apart instead of 4: at ss_cold VDDAR had not
  settled (8.97 mV against 1.96 mV, load 16 nA against 3.8 nA) and the run took 113 s against 122 s. (6) A
  replica load, 16 of the 304 cells that have both bit lines on VDDAR times 19 and the other kinds likewise:
  7 to 8 s, but 3.0 to 13.7% off the full array's current under mismatch at ff_hot (3 samples). (7) The
  replica kept: a quarter of the 304 (76, times 4), half of the 38 side-column cells, half of the canaries,
  with current-controlled sources drawing the rest (benches/sleep_replica.inc, which regulator_dc and
  array_load both include). It is 2.0 to 8.3% off the full array's current over 5
  mismatch samples at ff_hot and 0.002% off without mismatch (benches/array_load.sp, the project's row
  array_load_replica at most 10%), and regulator_dc at tt runs in 34 and 38 s with 4.26 and 5.30 mV.
- **Guards that counted one check short.** The VDAC checks counted their edges as the mean of a 0/1 vector
  times its length, which came out a hair under the whole number, so the last check of each loop was
  skipped. Every such count is now rounded (`floor(x + 0.5)`), in the guards, the read checks, search's
  holds and the clocked cycles.
- **VDAC settling after power-up.** With the new guards, wake and rw failed at the restore that ends the
  power-on reset, about 0.42 us in: VDAC read 0.974 V at code 31. The supply ramp lifts VDAC above VREF (1.253
  V at 0.15 us) and it settles with a time constant of about 0.17 us (0.925 V at 0.8 us, 0.921 V at 1 us, wake
  testbench at tt run to 4 us). Nothing holds data then, and a VDAC above its code holds the array higher,
  so the guard checks VDAC from 2 us on.
- **The CI run at commit 909e473 failed on its cost table.** Sign-off keeps a command bench's output in
  command.log, which benches/run_cost.py left out of its search for `cpu_seconds:`, so flow and logic gave no
  time and retention, drv and search were timed by their ngspice runs alone. The table now reads command.log
  too, and the CI run at commit c8a3856 passed with 106 runs timed and 332.7 CPU minutes in all.
- **regulator_accuracy's worst sample.** The CI runs at commits c8a3856 and 3600538 read 8.80 mV at ss_cold sample 3, an
  amplifier offset of 8.88 mV, against 5.58 mV at worst (tt sample 4) in the CI run at commit 714f8dc. The
  deck with the full array instead of the replica, at commit e7f5fe4, gave 8.7979, 3.0516 and 1.1174 mV for
  ss_cold samples 3 to 5 against the replica's 8.7979, 3.0553 and 1.1175 mV (`signoff sim`, 288 to 712 s a
  run; samples 1 and 2 were stopped unfinished after 11 minutes), so the replica did not move it. It came with the regulator's new resistors (commit
  c305a81); these runs did not separate the resistors' own mismatch from the new draws of the other devices.
- **Parallel runs by memory.** .ci/run sets the runs at a time to the smaller of the cores and the available
  memory over 3,300 MB, since a full-array run takes 3.2 GB.

## Open

- **The canaries sit above the array by more than 100 mV at most corners** at the default SKEW (see Canary
  tracking), against the project's own aim of at most 100 mV.
- **The controller draws no current in the sleep testbench**, since it is RTL in co-simulation.
- **The sign-off costs 338.1 CPU minutes against its aim of 240** (CI run at commit 3600538), and would not
  land within 120 minutes on 2 cores. Retention's full-array part is the place to look: 0.15 s a time point on
  the extracted array, ten runs. Neither a preset start in sleep (Sign-off within its CI budget) nor a cheaper
  array view for it has been found yet.
