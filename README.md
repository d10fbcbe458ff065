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
| SKEW[1:0] | in, static | canary reverse assist: 1, 3, 5 or 7 leaker units (default 1, three units) |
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

Figures below come from one run of `bash .ci/run` on a clean clone at the head of this work, with an empty
HOME, on 8 cores: the sign-off part took 1734 s and the whole run 1956 s, and it ended `SIGNOFF OPEN` with the
project's tests passing. Every figure is from the schematic
with estimated wire loads: no block is drawn yet, so the rows that ask for the extracted array run on the
schematic array and the layout stays open.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| rw_checkerboard (bits read back correct) | at least 128 | 128 | every corner | met on the schematic |
| search_runs (loop-set voltage) | 320 to 920 mV | not measured | | open: stopped at 5 min in CI |
| retention_256 (bits after 5 us of sleep) | at least 256 | not measured | | open: stopped at 5 min in CI |
| canary_margin (first canary above worst cell) | at least 40 mV | 93.2 mV | fs_hot, sample 3 | met on the schematic |
| model_agreement | at most 20 mV | not measured | | open: no model yet |
| regulator_accuracy | at most 15 mV | 5.33 mV | ss_cold, sample 2 | met on the schematic |
| regulator_phase_margin | at least 45 deg | 78.9 deg | ff_hot | met on the schematic |
| regulator_gain_margin | at least 10 dB | 13.7 dB | tt | met on the schematic |
| wakeup | at most 2 us | not measured in CI (0.569 us at tt in a long run) | | open: stopped at 5 min in CI |
| sleep_current | at most 3 uA | not measured | | open: stopped at 5 min in CI |
| sleep_current_hot (stretch) | at most 6 uA | not measured | | stretch, gates nothing |
| macro_function | at least 256 | not measured | | open: stopped at 5 min in CI |
| logic_bench, logic_reset | 0 | 0, 0 | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, 0 ns, 0 ns | not measured | | open: no flow script yet |
| canary_flip_time (project) | at most 2 us | 1.82 us | ss_cold | met on the schematic |
| hold_undershoot (project) | at most 10 mV | 2.54 mV | ff_hot | met on the schematic |
| hold_settle_error (project) | at most 15 mV | 8.09 mV | fs_hot | met on the schematic |
| hold_inflow (project) | at most 0.1 uA | 0.00012 uA | ff_hot | met on the schematic |
| column_inflow (project) | at most 0.1 uA | 0 uA | ff_hot | met on the schematic |

The canary margin row sweeps each mismatch sample at 0 C and at 70 C and takes the worst of the four SKEW
settings, because the code can be calibrated at one end of the temperature range and used at the other.

### Whole-loop testbenches

The search, retention, wake, sleep and macro testbenches simulate the whole circuit with the controller in
co-simulation. ngspice needs about 119 s per simulated microsecond for the reduced array at tt (a 2.5 us run of
the wake testbench: about 31 time points per clock cycle at about four Newton iterations each, with the
device evaluation taking three quarters of the time). A calibration is about 2,400 clock cycles, so one search
takes hours and the macro testbench with the full array longer still. CI stops these five testbenches at 5
minutes and their rows stay open. `make macro` and `make long` run them to the end through a configuration
that raises every time-out a hundredfold. One long run has finished: the wake testbench at tt
(`signoff sim build/long.toml wake --corner tt`, about 23 minutes) wrote word 0, entered sleep through the
discharge, the comparator trip and the settle window at code 31, woke, and read word 0 back correct 0.569 us
after the sleep request fell (limit 2 us), 29 clock edges. The canary search, the retention read-back and the
sleep current have no transistor-level figure yet.

## Build and check

The project needs the tools of this machine's kind: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3
and the SKY130 PDK under PDK_ROOT. It also needs `signoff`, the sign-off command, which runs every testbench at
every corner and judges each figure against the locked limits. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that every failing item is on the open-items list, signoff/pending.

| Command | What it does |
|---|---|
| `make macro` | the main job: builds the controller and pin schedules, then runs the whole-macro testbench at tt and prints its figures |
| `make ci` | what CI runs (`bash .ci/run`): build, `signoff run` on every configuration in signoff/, the open items, and the tests |
| `make test` | the project's own tests: the Python measurement and schedule code, and the controller co-simulation in ngspice |

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the controller |
| tb/ | the controller's self-checking Icarus testbench |
| benches/ | ngspice testbenches, the pin schedules and the search and retention scripts |
| signoff/ | the sign-off configuration, the locked limits (copied, never edited) and the open items |
| doc/ | block ports, design review, design notes |
| tests/ | tests of the project's own code, with their inputs in tests/cases |

benches/core_rw.sp drives the array and periphery from bench sources without the controller. It was used to
bring up the periphery (128 of 128 bits at tt and fs_hot, about 10 CPU minutes each) and is run by hand; it is
no sign-off row.
