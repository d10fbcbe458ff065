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
  |VDDP    |              |  bleeder, discharge + comparator        ^ DC[4:0]
  |        +---- VDDAR ---+                                         |
  |               |                                                 |
 periphery     array: 16 x 16 bitcells + canary row         controller (SystemVerilog)
 rowdec        BL keepers and WL clamps on HOLD             SAR search, sleep and wake
 timing        canary skew bias on calibration              sequencer, code register
 16 x column  ---- DOUT (clamped on ISO) ------------------> DOUT pins, canary check
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 50 MHz clock; it may stop once SLEEP_ACK is high |
| RST_N | in | asynchronous reset, active low; CODE is 31 after reset |
| CS, WE | in | access request and write enable, sampled at CLK rising |
| ADDR[3:0], DIN[15:0] | in | word address and write data |
| DOUT[15:0] | out | read data, valid at the CLK rising edge that ends the read cycle; 0 in sleep |
| CAL | in | starts a calibration when the macro is idle and CAL has been low since the last one |
| CAL_DONE, CAL_FAIL | out | calibration finished; no usable code, or a discharge that timed out |
| CODE[4:0] | out | calibrated code, 0.30 V + 20 mV per step |
| SLEEP | in | sleep request, a level |
| SLEEP_ACK, READY | out | in sleep; accesses are accepted |
| SKEW[1:0] | in, static | canary reverse assist: 1, 3, 5 or 7 leaker units (default 1, three units) |
| VDD, VSS, VREF | supply | |

The array must be written after calibration, because a calibration trial writes the canary row through the
same bit lines and holds the array at trial codes. The port order of every block is in doc/blocks.md.

## Operation

A read or write is one CLK cycle. Precharge runs while CLK is high and the word line while CLK is low. A trial
hold during calibration is a sleep in every respect but the running clock: the periphery header PGH is off, HOLD
turns the bit-line keepers on and clamps every word line, and the regulator holds VDDAR at the trial code.

| Sequence | CLK cycles |
|---|---|
| hold entry | HOLD, ISO on and PGH off; 5 cycles for the regulator bias; PSW off and discharge on until the comparator trips (250 at most, then CAL_FAIL); settle window of 100 |
| restore | PGH on and 20 cycles; PSW on and regulator off, 5 cycles; HOLD and ISO off; READY one cycle later |
| calibration trial | canary row written to its weak value (Q = 1), hold entry at the trial code, 150 cycles (3 us) of hold, restore, canary read; the trial passes when all 16 canaries read 1 |
| calibration | five bisection trials over codes 0 to 31 find c*, the lowest passing code; a sixth trial confirms c* + 1, which CODE takes; otherwise, or on any discharge timeout, CODE is 31 with CAL_FAIL |

## Results

RESULTS_TABLE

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
