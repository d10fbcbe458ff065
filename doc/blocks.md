# Niakeep blocks and ports

Every block is one hand-written SPICE subcircuit in cells/, named as its file. Port order is fixed here, and every
testbench and parent instantiates in this order. Supplies are VDD (always-on, 1.62 to 1.98 V), VSS, VREF (1.2 V
reference into the DAC string), VDDP (switched periphery supply) and VDDAR (array supply). Logic inputs and
outputs of always-on blocks swing between VSS and VDD. Control signals are active high unless named with _B.

## Array and periphery

| Block | Ports, in order | Notes |
|---|---|---|
| bitcell | BL BLB WL VDDAR VSS | 6T; node Q sits on the BL side, so a stored 1 reads as BL high |
| canary_cell | BL BLB WL VDDAR VSS VDD SKA SKB SKC SKP | the 6T with a larger latch; NMOS leakers on Q in groups of 4 (SKA), 1 (SKB) and 2 (SKC) units of a few nA, and a PMOS source of about 4 nA from VDD into QB on SKP; the weak value is Q = 1 |
| skew_bias | NBIAS SKEW_EN SKEW0 SKEW1 SKA SKB SKC SKP VDD VSS | while SKEW_EN, one NBIAS unit runs the PMOS diode on SKP and a mirror into the NMOS diode whose gate SKA carries, SKB while SKEW0 and SKC while SKEW1; a line that is off is held at VSS and SKP at VDD, so 4, 5, 6 or 7 units are on |
| array | BL0..BL15 BLB0..BLB15 WL0..WL15 WLC VDDAR VSS VDD SKA SKB SKC SKP | 16 rows of bitcells (row r is word r, column i is bit i) and the canary row on WLC, on the same bit lines, with dummy rows and columns at every edge; drawn (layout/array.py) and simulated from its extracted netlist |
| array_reduced | same ports as array | the canary row, word 0 in full and column 0 in full, with estimated loads for the full array's wires; the search and wake testbenches use it |
| column | BL BLB DIN DOUT PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS | precharge and equaliser while PRE_GATE is low, write driver while WEN_GATE, latch sense amplifier behind isolation that is open while ISO_GATE is low and fires from ISO_GATE, output latch on SAE, BL keepers on while HOLD_B is low, DOUT clamp to 0 on ISO |
| column_gate | PRE_B WEN SAE HOLD PRE_GATE WEN_GATE ISO_GATE HOLD_B VDD VSS | one for the 16 columns, on VDD: PRE_GATE = PRE_B or HOLD, ISO_GATE = SAE or HOLD, WEN_GATE = WEN and not HOLD, HOLD_B = not HOLD; every PMOS that is off in HOLD is HVT |
| rowdec | A0 A1 A2 A3 CANSEL WL_EN HOLD WL0..WL15 WLC VDDP VDD VSS | WL of the addressed row, or WLC when CANSEL, high while WL_EN; every WL and WLC clamped to VSS in HOLD |
| timing | CLK ACC WR HOLD PRE_B WL_EN SAE WEN VDDP VDD VSS | precharge while CLK is high; WL_EN while CLK is low in an access cycle (ACC); SAE after an inverter delay in a read; WEN in a write (WR) |

## Retention loop and switches

| Block | Ports, in order | Notes |
|---|---|---|
| dac | VREF D0 D1 D2 D3 D4 VDAC VDD VSS | res_high_po string, VDAC = 0.30 V + 20 mV x code, code = D4..D0 |
| error_amp | see cells/error_amp.spice | instantiated by regulator only |
| comparator | see cells/comparator.spice | instantiated by regulator only |
| regulator | VDD VSS VREF VDAC VDDAR REG_EN DIS_EN SKEW_EN NBIAS CMP SKA SKB SKC | header, bias, error amplifier, bleeder, discharge and comparator; NBIAS is the gate of its NMOS bias diode, and the bias and amplifier run at all times (SKEW_EN is unused inside); CMP is the trip latched from the comparator until DIS_EN falls; the header preset carries the leaker load selected on SKA, SKB and SKC |
| switches | VDD VSS VDDP VDDAR PGH_EN PSW_EN | PGH joins VDDP to VDD while PGH_EN, PSW joins VDDAR to VDD while PSW_EN |
| hold_timer | START SLEEP SLEEP_ACK DONE CLK_REQ NBIAS VDD VSS | DONE rises a fixed time after START rises and holds until START falls, with the charging current mirrored from NBIAS; no current once DONE or while START is low; CLK_REQ is low while START is high and DONE low, and while SLEEP and SLEEP_ACK are both high |

## Controller

| Block | Ports, in order | Notes |
|---|---|---|
| controller | CLK RST_N CS WE CAL SLEEP CMP TIMER_DONE ADDR0..ADDR3 DIN0..DIN15 DOUT0..DOUT15 ACC WR CANSEL RA0..RA3 WD0..WD15 HOLD ISO PGH_EN PSW_EN REG_EN DIS_EN TIMER_RUN SKEW_EN DC0..DC4 CODE0..CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL VDD VSS | the RTL of rtl/niakeep_ctrl.sv as a d_cosim instance; inputs through ADC bridges, every output through a bridge and a sky130_fd_sc_hd buffer as transistors |

## Top level

| Block | Ports, in order |
|---|---|
| niakeep | CLK RST_N CS WE CAL SLEEP SKEW0 SKEW1 ADDR0..ADDR3 DIN0..DIN15 DOUT0..DOUT15 CODE0..CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL CLK_REQ VDD VSS VREF |

The estimated wire loads (bit lines, word lines, VDDAR and VDDP) are placed in niakeep, outside array, so that
they can be dropped once the array is drawn.
