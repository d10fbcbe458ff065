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
| RST_N | in | asynchronous reset, active low; CODE is 31 after reset |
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

The long part of every hold is timed by the always-on hold timer, whose current is mirrored from the same bias
as the canary leakers, so its length follows their flip time. CLK_REQ is low while the timer runs, and the chip
around the macro may stop CLK then. The discharge stops at the comparator trip by itself, and the regulator
latches the trip for the controller, which checks it once the clock runs again.

| Sequence | CLK cycles and timed parts |
|---|---|
| hold entry | HOLD, ISO on and PGH off; 5 cycles for the regulator bias; PSW off, discharge and hold timer on (CLK_REQ low); the timer covers the discharge, the settling and, in a trial, the canaries' exposure; 2 to 3 cycles after it ends the controller checks the trip |
| sleep | SLEEP_ACK rises at the end of hold entry if SLEEP is still high, otherwise the macro restores at once; CLK_REQ stays low until SLEEP falls |
| restore | PGH on and 20 cycles; PSW on and regulator off, 5 cycles; HOLD and ISO off; READY one cycle later |
| calibration trial | canary row written to its weak value (Q = 1), hold entry at the trial code, restore, canary read; the trial passes when all 16 canaries read 1 |
| calibration | five bisection trials over codes 0 to 31 find c*, the lowest passing code; a sixth trial confirms c* + 1, which CODE takes; otherwise, or when the comparator never trips, CODE is 31 with CAL_FAIL; about 218 clocked cycles in all |

## Results

Every figure is from the schematic with estimated wire loads, since no block is drawn yet. The rows that ask for
the extracted array run on the schematic array, and the layout stays open. The figures come from one run of
`bash .ci/run` on a clean clone of commit 509cb47 with an empty HOME on 8 cores (sign-off seven runs at a
time), which took 3,250 s and ended SIGNOFF OPEN: the four rows that are still open (the model and the
controller's flow) are on the open-items list, and every other row was met.

| Row | Limit | Figure | Worst at | Status | Run |
|---|---|---|---|---|---|
| rw_checkerboard | at least 128 bits | 128 | every corner | met | CI |
| search_runs (loop-set voltage) | 320 to 920 mV | 480.5 to 761.3 mV | fs_hot, ss_cold | met | CI |
| retention_256 | at least 256 bits | 256 in all 10 runs, held at 477.6 to 777.8 mV | every corner and sample | met | CI (2 samples, every corner) |
| canary_margin | at least 40 mV | 99.4 mV | fs_hot, sample 4 | met | CI (drv, 5 samples, every corner) |
| model_agreement | at most 20 mV | none | | open: no model yet | |
| regulator_accuracy | at most 15 mV | 5.51 mV | tt, sample 4 | met | CI (regulator_dc, 5 samples, every corner) |
| regulator_phase_margin | at least 45 deg | 66.7 deg | ff_hot | met | CI |
| regulator_gain_margin | at least 10 dB | 12.2 dB | ss_cold | met | CI |
| wakeup | at most 2 us | 0.582 us | sf_hot | met | CI |
| sleep_current | at most 3 uA | 1.65 uA | tt | met | CI |
| sleep_current_hot (stretch) | at most 6 uA | 2.55 uA | ff_hot | met | CI |
| macro_function | at least 256 bits | 256 | tt | met | CI |
| logic_bench, logic_reset | 0 | 0, 0 | | met | CI |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | open: no flow script yet | |
| canary_flip_time | at most 2 us | 1.62 us | ss_cold | met | CI |
| hold_undershoot | at most 10 mV | 7.18 mV | ss_cold | met | CI |
| hold_settle_error | at most 15 mV | 2.01 mV | ss_cold | met | CI |
| hold_inflow | at most 0.1 uA | 0.00006 uA | ff_hot | met | CI |
| trial_undershoot | at most 10 mV | 1.59 mV | ff_hot | met | CI |
| trial_overshoot | at most 5 mV | 3.80 mV | ss_cold | met | CI |
| hold_timer_length | 7.5 to 12 us | 7.65 to 11.64 us | ff_hot, ss_cold | met | CI |
| hold_timer_idle | at most 1 nA | 0.33 nA | ff_hot | met | CI |
| hold_timer_clk_req | 0 errors | 0 | | met | CI |
| column_inflow | at most 0.1 uA | 0 uA | ff_hot | met | CI |
| column_sleep_leakage | at most 20 nA | 1.52 nA | ff_hot | met | CI |

The last eleven rows are the project's own. The canary margin row sweeps each mismatch sample at 0 C and at
70 C and takes the worst of the four SKEW settings, because the code can be calibrated at one end of the
temperature range and used at the other. The sleep current leaves out the controller's leakage, since the
controller is RTL in co-simulation.

### Whole-loop testbenches

The search, retention, wake, sleep and macro testbenches simulate the whole circuit with the controller in
co-simulation. Their clock stops while CLK_REQ is low and their pins follow the macro's handshake, so a
calibration costs 246 clocked cycles and seven timed holds. Every whole-loop testbench, rw too, holds its
supply and reference at 0 V at the operating point and ramps them up, since the full array's operating point
failed gmin and source stepping with the supplies up (Design notes, Clock request and testbenches). The
testbenches with timed holds cap the time step at 20 ns. A run whose VREF leaves 1.15 to 1.25 V after the
ramp counts as unfinished. Each whole-loop run prints its clocked cycles and time points, and CI prints them
with the run time of every run. The figures below are from the CI run at commit 509cb47, seven runs sharing
the machine.

| Testbench | Clocked cycles | Time points | Seconds, one thread |
|---|---|---|---|
| search, 5 corners | 246 | 10,554 to 11,669 | 376 to 417 |
| retention's search, 10 runs | 246 | 10,547 to 11,757 | 357 to 419 |
| retention's full-array part, 10 runs | 96 | 5,135 to 5,417 | 374 to 439 |
| macro at tt | 324 | 15,240 | 986 |
| wake, 5 corners | 81 | 4,119 to 4,293 | 168 to 188 |
| sleep at tt and ff_hot | 18 | 1,288 to 1,404 | 91 to 97 |
| rw, 5 corners (10 ns cap) | 34 | 1,977 to 2,028 | 183 to 199 |

One search at tt took 410 s (6.8 CPU minutes) in that run, within the 15 that the plan allows, and CI took
3,250 s (54 minutes) on 8 cores, within the 60 that it aims at. A second clean-clone run, at commit b7a72f4
(the VREF guard in one file, no other change to the circuit or the testbenches' figures), repeated every
figure exactly but took 3,591 s: the same runs with the same time points were about 15 % slower on the
machine that day (search at tt 482 s, macro 1,055 s), so the 60-minute aim holds with little to spare. Sign-off starts its runs in the order of the
specification's rows, so the macro run (986 s) starts last, once every other run has started, and is the
last to end.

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

The picture is made by `make array-picture` (layout/plot.py) from the GDS of the commit that it was committed
with.

## Build and check

The project needs the tools of this machine's kind: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3
and the SKY130 PDK under PDK_ROOT. It also needs `signoff`, the sign-off command, which runs every testbench at
every corner and judges each figure against the locked limits. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failing item is on the open-items list, signoff/pending.

| Command | What it does |
|---|---|
| `make macro` | the main job: builds the controller and the pin drivers, then runs the whole-macro testbench at tt and prints its figures (about 17 CPU minutes) |
| `make test` | the project's own tests: the Python measurement and pin-driver code, and the controller co-simulation in ngspice |
| `make crossings` | every block's shortest testbench at the supply, temperature and resistor crossings that the locked corners leave out, outside CI; writes doc/crossings.md |
| `make array-picture` | redraws doc/array_layout.png from the built GDS |
| `make ci` | what CI runs (`bash .ci/run`): build, `signoff run` on every configuration in signoff/, the run cost of every whole-loop run, the open items, and the tests |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| layout/ | the array's layout script and its picture script |
| rtl/ | the controller |
| tb/ | the controller's self-checking Icarus testbench |
| benches/ | ngspice testbenches, the testbench harness with its gated clock, the pin-driver generator and the search and retention scripts |
| signoff/ | the sign-off configuration, the locked limits (copied, never edited) and the open items |
| doc/ | block ports, design review, design notes |
| tests/ | tests of the project's own code, with their inputs in tests/cases |

benches/core_rw.sp drives the array and periphery from bench sources without the controller. It was used to
bring up the periphery and the shared column gate driver and is run by hand; it is no sign-off row.
