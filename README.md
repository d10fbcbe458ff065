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

The figures come from one run of `bash .ci/run` on a clean clone of commit 714f8dc with an empty HOME on 8
cores (sign-off seven runs at a time), which took 6,539 s and ended SIGNOFF OPEN: the rows that are still open
(the model, the controller's flow and the project's canary_tracking aim) are on the open-items list, and every
other row was met. The From column says what each figure was simulated on. The full array is drawn and
extracted (signoff/array.toml, SIGNOFF PASS in the same CI run), so rw, retention, macro and sleep run on its
extracted netlist; drv and regulator_dc hold the array at DC on its schematic; search and wake run on the
reduced schematic array with estimated wire loads. Every periphery and loop block is schematic.

| Row | Limit | Figure | Worst at | From | Status |
|---|---|---|---|---|---|
| rw_checkerboard | at least 128 bits | 128 | every corner | extracted array | met |
| search_runs (loop-set voltage) | 320 to 920 mV | 380.6 to 581.5 mV | ff_hot, ss_cold | reduced schematic array | met |
| retention_256 | at least 256 bits | 256 in all 10 runs, held at 378.5 to 602.6 mV | every corner and sample | extracted array | met |
| canary_margin | at least 40 mV | 49.2 mV | sf_hot, sample 1 | schematic array (drv, 5 samples) | met |
| model_agreement | at most 20 mV | none | | | open: no model yet |
| regulator_accuracy | at most 15 mV | 5.58 mV | tt, sample 4 | schematic (regulator_dc, 5 samples) | met |
| regulator_phase_margin | at least 45 deg | 66.7 deg | ff_hot | schematic | met |
| regulator_gain_margin | at least 10 dB | 22.9 dB | ff_hot | schematic | met |
| wakeup | at most 2 us | 0.582 us | ss_cold | reduced schematic array | met |
| sleep_current | at most 3 uA | 1.65 uA | tt | extracted array | met |
| sleep_current_hot (stretch) | at most 6 uA | 2.57 uA | ff_hot | extracted array | met |
| macro_function | at least 256 bits | 256 | tt | extracted array | met |
| logic_bench, logic_reset | 0 | 0, 0 | | RTL | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | none | | | open: no flow script yet |
| canary_tracking | at most 100 mV | 59.5 to 161.1 mV | ff_hot, sample 2 | schematic array (drv, 5 samples) | open: unmet after three attempts |
| canary_flip_time | at most 2 us | 1.73 us | ss_cold | schematic | met |
| hold_undershoot | at most 10 mV | 0 mV | every corner | schematic | met |
| hold_settle_error | at most 15 mV | 1.99 mV | ss_cold | schematic | met |
| hold_inflow | at most 0.1 uA | 0.00006 uA | ff_hot | schematic | met |
| trial_undershoot | at most 10 mV | 0 mV | every corner | schematic | met |
| trial_overshoot | at most 5 mV | 3.61 mV | ss_cold | schematic | met |
| hold_timer_length | 7.5 to 12 us | 7.65 to 11.64 us | ff_hot, ss_cold | schematic | met |
| hold_timer_idle | at most 1 nA | 0.32 nA | ff_hot | schematic | met |
| hold_timer_clk_req | 0 errors | 0 | | schematic | met |
| column_inflow | at most 0.1 uA | 0 uA | ff_hot | schematic | met |
| column_sleep_leakage | at most 20 nA | 1.53 nA | ff_hot | schematic | met |
| array_hold_bits (signoff/array.toml) | at least 256 bits | 256 | every corner | extracted array | met |

The last thirteen rows, from canary_tracking on, are the project's own. The canary rows sweep each mismatch sample at 0 C and at 70 C and
pair the lower canary with the higher cell, because the code can be calibrated at one end of the temperature
range and used at the other; canary_margin takes the worst of the four SKEW settings and canary_tracking the
default one. canary_tracking stays open with its best figure: a canary that fails closer to the array flips
too slowly for canary_flip_time (Design notes, Canary tracking). The sleep current leaves out the
controller's leakage, since the controller is RTL in co-simulation. The two planted faults (the canary's
low-node source on the wrong node, and a bitcell drawn without its n-tap) were caught in the same CI run, by
canary_flip_time and by DRC.

The crossings that the locked corners leave out (ff at 70 C and 1.62 V, fs at 0 C and 1.62 V, ss with low
and ff with high resistors and capacitors) were run once with `make crossings` at commit 714f8dc, outside CI.
Every row was met at every crossing but canary_tracking, which reads 108 to 159.6 mV there (doc/crossings.md).

### Whole-loop testbenches

The search, retention, wake, sleep and macro testbenches simulate the whole circuit with the controller in
co-simulation. Their clock stops while CLK_REQ is low and their pins follow the macro's handshake, so a
calibration costs 246 clocked cycles and seven timed holds. Every whole-loop testbench, rw too, holds its
supply and reference at 0 V at the operating point and ramps them up, since the full array's operating point
failed gmin and source stepping with the supplies up (Design notes, Clock request and testbenches). The
testbenches with timed holds cap the time step at 20 ns. A run whose VREF leaves 1.15 to 1.25 V after the
ramp counts as unfinished. Each whole-loop run prints its clocked cycles and time points, and CI prints them
with the run time of every run. The figures below are from the CI run at commit 714f8dc, seven runs sharing
the machine.

| Testbench | Clocked cycles | Time points | Seconds, one thread |
|---|---|---|---|
| search, 5 corners | 246 | 10,530 to 11,481 | 489 to 530 |
| retention's search, 10 runs | 246 | 10,326 to 11,830 | 475 to 562 |
| retention's full-array part, 10 runs (extracted array) | 96 | 5,128 to 5,366 | 705 to 829 |
| macro at tt (extracted array) | 324 | 15,099 | 1,675 |
| wake, 5 corners | 81 | 4,112 to 4,250 | 202 to 222 |
| sleep at tt and ff_hot (extracted array) | 18 | 1,288 to 1,398 | 150 to 152 |
| rw, 5 corners (extracted array, 10 ns cap) | 34 | 1,951 to 2,004 | 279 to 315 |

CI took 6,539 s (109 minutes) on 8 cores, against 3,250 to 3,591 s before the array was drawn. That is within
the 120 minutes at which a landing fails but far over the 60 minutes that CI aims at. The extracted array
doubled the full-array runs (retention's full-array part about 780 s against about 400 s, macro 1,675 s
against about 1,000 s), drv's 2 mV steps made each of its 25 runs about five times longer (289 to 398 s), and for the last 38 minutes
the crossing runs (`make crossings`, niced) shared the machine. The macro run starts last, once every other
run has started, and is the last to end.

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
