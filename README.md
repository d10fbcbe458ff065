# Niakeep

Niakeep is a 16-word by 16-bit retention SRAM hard macro on SKY130 for the always-on domain of a
power-management chip. In active mode it is a synchronous SRAM on the chip supply. In sleep the periphery is
switched off and the array is held by a small regulator at the lowest supply that a row of sixteen skewed canary
cells shows to be safe. The canary row fails above the data array, so the calibrated code follows process,
voltage and temperature with a margin instead of a fixed guard band.

Every analog block is hand-written SPICE on the SKY130 PDK (sky130_fd_pr devices), the controller is
SystemVerilog co-simulated in ngspice through d_cosim and Icarus, and the whole circuit is simulated in ngspice.

## Block diagram

```
 VDD (1.62-1.98 V, always-on)                                VREF (1.2 V)
  |        |            |                                        |
 PGH      PSW        regulator: header <- error amp <- VDAC <- dac (string + tree mux)
  |VDDP    |              |  bleeder, discharge, trip latch         ^ DC[4:0]
  |        +---- VDDAR ---+  header preset, comparator              |
  |               |                   | NBIAS                       |
 periphery     array: 16 x 16         +--> hold timer --> CLK_REQ   |
 rowdec        bitcells + canary row  +--> canary skew bias         |
 timing        BL keepers, WL clamps                        controller (SystemVerilog)
 column gates  on HOLD                                      SAR search, sleep and wake
 16 x column  ---- DOUT (clamped on ISO) ----------------->  sequencer, code register
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 50 MHz clock; it may stop while CLK_REQ is low |
| CLK_REQ | out | low while the hold timer runs and in sleep; CLK must run while it is high |
| RST_N | in | asynchronous reset, active low: the macro sleeps while it is low and restores after it rises; CODE is 31 after reset |
| CS, WE | in | access request and write enable, sampled at CLK rising |
| ADDR[3:0], DIN[15:0] | in | word address and write data |
| DOUT[15:0] | out | read data, valid at the CLK rising edge that ends the read cycle; 0 in sleep |
| CAL | in | starts a calibration when the macro is idle and CAL has been low since the last one |
| CAL_DONE, CAL_FAIL | out | calibration finished; no usable code, or a hold in which the comparator never tripped |
| CODE[4:0] | out | calibrated code, 0.30 V + 20 mV per step |
| SLEEP | in | sleep request, a level |
| SLEEP_ACK, READY | out | in sleep; accesses are accepted |
| SKEW[1:0] | in, static | canary reverse assist: 4, 5, 6 or 7 leaker units on the high node (default 1, five units) |
| VDD, VSS, VREF | supply | |

The array must be written after calibration, because a calibration trial writes the canary row through the
same bit lines and holds the array at trial codes. The port order of every block is in doc/blocks.md.

## Operation

A read or write is one CLK cycle. Precharge runs while CLK is high and the word line while CLK is low. A trial
hold during calibration is a sleep in every respect but its length: the periphery header PGH is off, HOLD
turns the bit-line keepers on and clamps every word line, and the regulator holds VDDAR at the trial code.

A reset puts the macro in its sleep state at once, whatever it was doing: HOLD and ISO on, PGH and PSW off, and
the regulator holding the array at code 31, with the discharge off. The release runs the restore sequence, and
READY rises 11 cycles after RST_N. Since the regulator can only raise VDDAR in reset, the array keeps its data
through a reset, a reset in a calibration trial or in sleep included. The code register returns to 31, so a
reset is followed by a calibration.

The long part of every hold is timed by the always-on hold timer, whose current is mirrored from the same bias
as the canary leakers, so its length follows their flip time. CLK_REQ is low while the timer runs, and the chip
around the macro may stop CLK then. The discharge stops at the comparator trip by itself, and the regulator
latches the trip for the controller, which checks it once the clock runs again.

| Sequence | CLK cycles and timed parts |
|---|---|
| hold entry | HOLD, ISO on and PGH off; 5 cycles for the regulator bias; PSW off, discharge and hold timer on (CLK_REQ low); the timer covers the discharge, the settling and, in a trial, the canaries' exposure; 2 to 3 cycles after it ends the controller checks the trip |
| sleep | SLEEP_ACK rises at the end of hold entry if SLEEP is still high, otherwise the macro restores at once; CLK_REQ stays low until SLEEP falls |
| restore | PGH on and 2 cycles; PSW on and regulator off, 5 cycles; HOLD and ISO off; READY one cycle later |
| calibration trial | canary row written to its weak value (Q = 1), hold entry at the trial code, restore, canary read; the trial passes when all 16 canaries read 1 |
| calibration | five bisection trials over codes 0 to 31 find c*, the lowest passing code; a sixth trial confirms c* + 1, which CODE takes; otherwise, or when the comparator never trips, CODE is 31 with CAL_FAIL; 113 clocked cycles in all |

## Results

The figures come from one run of `bash .ci/run` on a clean clone of commit 3600538 with an empty HOME on 8
cores (sign-off seven runs at a time), which took 3,143 s, exited 0 and ended SIGNOFF OPEN: the rows that are
still open (the model and the project's canary_tracking aim) are on the open-items list, and every other row
was met. The From column says what each figure was simulated on. The full array is drawn and extracted
(signoff/array.toml, SIGNOFF PASS in the same CI run), so rw, retention, macro and sleep run on its extracted
netlist; drv holds the array at DC on its schematic, and regulator_dc on a replica of it whose current is
checked against the schematic array (array_load_replica); search and wake run on the reduced schematic array
with estimated wire loads. Every periphery and loop block is schematic.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| rw_checkerboard | at least 128 bits | 128 | every corner | extracted array | met |
| search_runs (loop-set voltage) | 320 to 920 mV | 380.6 to 581.5 mV | ff_hot, ss_cold | reduced schematic array | met |
| retention_256 | at least 256 bits | 256 in all 10 runs, held at 375.6 to 605.6 mV | every corner and sample | extracted array | met |
| canary_margin | at least 40 mV | 51.97 mV | sf_hot, sample 1 | schematic array (drv, 5 samples) | met |
| model_agreement | at most 20 mV | none | | | open: no model yet |
| regulator_accuracy | at most 15 mV | 8.80 mV | ss_cold, sample 3 | schematic, replica array load (regulator_dc, 5 samples) | met |
| regulator_phase_margin | at least 45 deg | 67.9 deg | ff_hot | schematic | met |
| regulator_gain_margin | at least 10 dB | 21.6 dB | ff_hot | schematic | met |
| wakeup | at most 2 us | 0.222 us | fs_hot | reduced schematic array | met |
| sleep_current | at most 3 uA | 1.65 uA | tt | extracted array | met |
| sleep_current_hot (stretch) | at most 6 uA | 2.50 uA | ff_hot | extracted array | met |
| macro_function | at least 256 bits | 256 | tt | extracted array | met |
| logic_bench, logic_reset | 0 | 0, 0 | | RTL | met |
| flow_violations | 0 | 0 | slow and fast | stock flow, sky130hd | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 6.27 ns, 0.119 ns | slow and fast, 5% derate | stock flow, sky130hd | met |
| canary_tracking | at most 100 mV | 63.5 to 161.3 mV | ff_hot, sample 4 | schematic array (drv, 5 samples) | open: unmet after three attempts |
| search_cal_fail | 0 | 0 | every corner | reduced schematic array | met |
| search_band_misses | 0 | 0 | every corner | reduced schematic array | met |
| search_exposure | at least 3 us | 5.87 us | ff_hot | reduced schematic array | met |
| canary_flip_time | at most 2 us | 1.66 us | ss_cold | schematic | met |
| hold_undershoot | at most 10 mV | 0 mV | every corner | schematic | met |
| hold_settle_error | at most 15 mV | 1.96 mV | ss_cold | schematic | met |
| hold_inflow | at most 0.1 uA | 0.00006 uA | ff_hot | schematic | met |
| trial_undershoot | at most 10 mV | 0 mV | every corner | schematic | met |
| trial_overshoot | at most 5 mV | 3.54 mV | ss_cold | schematic | met |
| hold_timer_length | 7.5 to 12 us | 7.98 to 11.18 us | ff_hot, ss_cold | schematic | met |
| hold_timer_idle | at most 1 nA | 0.32 nA | ff_hot | schematic | met |
| hold_timer_clk_req | 0 errors | 0 | | schematic | met |
| column_inflow | at most 0.1 uA | 0 uA | ff_hot | schematic | met |
| column_sleep_leakage | at most 20 nA | 1.52 nA | ff_hot | schematic | met |
| array_load_replica | at most 10% | 8.34% | ff_hot, sample 3 | schematic array and replica | met |
| array_hold_bits (signoff/array.toml) | at least 256 bits | 256 | every corner | extracted array | met |

The last seventeen rows, from canary_tracking on, are the project's own. The canary rows sweep each mismatch
sample at 0 C and at 70 C and pair the lower canary with the higher cell, because the code can be calibrated at
one end of the temperature range and used at the other; canary_margin takes the worst of the four SKEW settings
and canary_tracking the default one. canary_tracking stays open with its best figure: a canary that fails
closer to the array flips too slowly for canary_flip_time (Design notes, Canary tracking). A calibration that
ends with CAL_FAIL, or whose trials leave VDDAR outside its band, fails a search row, since its code (31 or 1)
would sit at an edge of search_runs. The sleep current leaves out the controller's leakage, since the
controller is RTL in co-simulation. The three planted faults were caught in the same CI run: the canary's
low-node source on the wrong node by canary_flip_time (10 us), the search's confirming trial without its step
up by logic_bench (19 failures), and a bitcell drawn without its n-tap by DRC.

The crossings that the locked corners leave out (ff at 70 C and 1.62 V, fs at 0 C and 1.62 V, ss with low
and ff with high resistors and capacitors) were run once with `make crossings` at commit 714f8dc, outside CI,
before the changes of commits 458106c to 3600538. Every row was met at every crossing but canary_tracking,
which read 108 to 159.6 mV there (doc/crossings.md).

### Whole-loop testbenches

The search, retention, wake, sleep and macro testbenches simulate the whole circuit with the controller in
co-simulation. Their clock stops while CLK_REQ is low and their pins follow the macro's handshake, so a
calibration costs 113 clocked cycles and seven timed holds, and the search run 146 cycles with its reset and
sleep. Every whole-loop testbench, rw too, holds its supply and reference at 0 V at the operating point and
ramps them up, since the full array's operating point failed gmin and source stepping with the supplies up
(Design notes, Clock request and testbenches); RST_N falls at 1 ns, as from a power-on reset, so the macro
powers up in its sleep state. The testbenches with timed holds cap the time step at 20 ns. A run counts as
unfinished when its VREF leaves 1.15 to 1.25 V after the ramp, when a DAC input spends more than 20 ns between
20% and 80% of VDD, or when VDAC is more than 10 mV from the code register at the end of a hold timer or the
start of a restore (from 2 us on). Reads follow each other one a cycle, and DOUT is checked at every strobed
edge. Each whole-loop run prints its clocked cycles and time points.

### Sign-off cost

CI prints the processor time of every sign-off run, by bench, and the clocked cycles and time points of every
whole-loop run (benches/run_cost.py). A command bench's time is its own and its children's, as
benches/cpu_time.py prints it; a deck's is ngspice's elapsed time on one thread, since sign-off starts no more
runs than there are cores. .ci/run starts as many runs at a time as the cores allow and the available memory
over 3,300 MB, since a full-array run takes 3.2 GB. The table is from the CI run at commit 3600538: 8 cores,
23,652 MB available, seven runs at a time. In the CI run at commit c8a3856, with seven full-array runs at once,
1.6 GB was left.

| Bench | Runs | Seconds a run | CPU minutes | Aim at tt | Clocked cycles, time points |
|---|---|---|---|---|---|
| retention | 10 | 908 to 1,083 (search part 361 to 428, full-array part 546 to 656) | 168.3 | 12 minutes, missed (1,083 and 1,041 s) | search 146, 8,212 to 9,765; full-array part 71, 4,182 to 4,432 |
| drv | 25 | 76 to 162 | 47.0 | 75 s, missed (97 to 118 s) | |
| search | 5 | 417 to 455 | 35.8 | 5 minutes, missed (455 s) | 146, 8,223 to 9,383 |
| macro | 1 | 1,405 | 23.4 | 15 minutes, missed | 191, 11,588 |
| rw | 5 | 280 to 307 | 25.0 | | 36, 1,803 to 1,869 |
| regulator_dc | 25 | 20 to 56 | 12.0 | 60 s, met | |
| wake | 5 | 93 to 101 | 8.1 | | 39, 1,855 to 1,984 |
| sleep | 2 | 186 to 204 | 6.5 | | 26, 1,477 to 1,582 |
| flow | 1 | 229 | 3.8 | | |
| hold, hold_timer, regulator_ac, canary_flip, column_hold, array_load, logic | 27 | 0 to 53 | 8.2 | | |
| all of signoff/niakeep.toml | 106 | | 338.1 | 240 CPU minutes, missed | |
| array_hold (signoff/array.toml) | 5 | 42 to 63 | 4.1 | | |

CI took 3,143 s of wall time, and the sign-off of the macro 2,925 s (49 minutes) with 20,356 s of processor
time, against 6,227 s and about 540 CPU minutes in the review of commit f853ba4. On a machine of 2 cores the
same sign-off would take about 170 minutes, more than the 120 at which a landing fails: retention's ten runs
are over half of it, and each of its time points on the extracted array costs about 0.15 s. What was cut, what
was tried and why the missed aims stand is in the design notes (Sign-off within its CI budget).

## Layout

The 16 x 16 array with its canary row is drawn by one klayout.db script, layout/array.py, which `make` runs
to build build/gds/array.gds (never committed). Every data cell has the same orientation and neighbours, a
dummy row and a dummy column sit at every edge, so that no data cell or canary is at the array's edge, and
n-well and substrate taps are spaced within the PDK's latch-up rule. Word lines and bit lines run on metal, and
every port of the array subcircuit has a labelled pin. The bitcell is 5.13 x 2.02 um, a canary is 14 bitcell
rows tall, and the array is 92.3 x 66.7 um. signoff/array.toml signs the array off alone: DRC in the PDK's
KLayout deck and Magic's rules, LVS, and a capacitance extraction, with one row of its own (a checkerboard held
at 0.30 V on the extracted array at every corner). In signoff/niakeep.toml the array has its layout, so the
testbenches that run the full array in time (rw, retention, macro, sleep) simulate the extracted netlist. drv
and regulator_dc hold the array at DC, where wiring capacitance plays no part, and take the schematic array
under another name, since the extracted netlist more than doubled their run time. The search and wake
testbenches keep the reduced schematic array, which carries estimated loads for the full array's wires.

![Drawn array](doc/array_layout.png)

The picture was made by `make array-picture` (layout/plot.py) from the GDS that layout/array.py builds at
commit 6f5c373.

## Build and check

The project needs the tools of this machine's kind: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3
and the SKY130 PDK under PDK_ROOT. It also needs `signoff`, the sign-off command, which runs every testbench at
every corner and judges each figure against the locked limits. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failing item is on the open-items list, signoff/pending.

| Command | What it does |
|---|---|
| `make macro` | the main job: builds the controller and the pin drivers, then runs the whole-macro testbench at tt and prints its figures (1,615 s of one core at tt, other runs sharing the machine) |
| `make test` | the project's own tests: the Python measurement and pin-driver code, and the controller co-simulation in ngspice |
| `make flow` | the controller through the stock OpenROAD flow on sky130hd (flow/run.py, in build/flow): routed DRC and antenna violations and the worst setup and hold slack at the slow and fast corners, as the flow bench of sign-off prints them |
| `make crossings` | every block's shortest testbench at the supply, temperature and resistor crossings that the locked corners leave out, outside CI; writes doc/crossings.md |
| `make array-picture` | redraws doc/array_layout.png from the built GDS |
| `make ci` | what CI runs (`bash .ci/run`): build, `signoff run` on every configuration in signoff/, the run cost of every whole-loop run, the open items, and the tests |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| layout/ | the array's layout script and its picture script |
| rtl/ | the controller |
| flow/ | the controller's stock-flow configuration, constraints and run script |
| tb/ | the controller's self-checking Icarus testbench |
| benches/ | ngspice testbenches, the testbench harness with its gated clock, the pin-driver generator and the search and retention scripts |
| signoff/ | the sign-off configuration, the locked limits (copied, never edited) and the open items |
| doc/ | block ports, design review, design notes |
| tests/ | tests of the project's own code, with their inputs in tests/cases |

benches/core_rw.sp drives the array and periphery from bench sources without the controller. It was used to
bring up the periphery and the shared column gate driver and is run by hand; it is no sign-off row.
