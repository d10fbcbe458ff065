.include array.spice
.include regulator.spice
.include controller.spice

.subckt niakeep CLK RST_N CS WE CAL SLEEP SKEW0 SKEW1 ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ CODE0 CODE1 CODE2 CODE3 CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL CLK_REQ VDD VSS VREF

* CONTROLLER
Xctrl CLK RST_N CS WE CAL SLEEP CMP TIMER_DONE ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ ACC WR CANSEL RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 HOLD ISO PGH_EN PSW_EN REG_EN DIS_EN TIMER_RUN
+ SKEW_EN DC0 DC1 DC2 DC3 DC4 CODE0 CODE1 CODE2 CODE3 CODE4 READY SLEEP_ACK CAL_DONE CAL_FAIL VDD VSS controller

* SUPPLY SWITCHES AND RETENTION LOOP
Xswitches VDD VSS VDDP VDDAR PGH_EN PSW_EN switches
Xdac VREF DC0 DC1 DC2 DC3 DC4 VDAC VDD VSS dac
Xregulator VDD VSS VREF VDAC VDDAR REG_EN DIS_EN SKEW_EN NBIAS CMP SKA SKB SKC regulator
Xskew NBIAS SKEW_EN SKEW0 SKEW1 SKA SKB SKC SKP VDD VSS skew_bias
Xtimer TIMER_RUN SKEW_EN SLEEP SLEEP_ACK TIMER_DONE CLK_REQ NBIAS VDD VSS hold_timer

* ARRAY
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLC VDDAR VSS VDD SKA SKB SKC SKP array

* PERIPHERY
Xtiming CLK ACC WR HOLD PRE_B WL_EN SAE WEN VDDP VDD VSS timing
Xcolumn_gate PRE_B WEN SAE HOLD PRE_GATE WEN_GATE ISO_GATE HOLD_B VDD VSS column_gate
Xrowdec RA0 RA1 RA2 RA3 CANSEL WL_EN HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLC VDDP VDD VSS rowdec
Xcolumn0 BL0 BLB0 WD0 DOUT0 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn1 BL1 BLB1 WD1 DOUT1 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn2 BL2 BLB2 WD2 DOUT2 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn3 BL3 BLB3 WD3 DOUT3 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn4 BL4 BLB4 WD4 DOUT4 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn5 BL5 BLB5 WD5 DOUT5 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn6 BL6 BLB6 WD6 DOUT6 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn7 BL7 BLB7 WD7 DOUT7 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn8 BL8 BLB8 WD8 DOUT8 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn9 BL9 BLB9 WD9 DOUT9 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn10 BL10 BLB10 WD10 DOUT10 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn11 BL11 BLB11 WD11 DOUT11 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn12 BL12 BLB12 WD12 DOUT12 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn13 BL13 BLB13 WD13 DOUT13 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn14 BL14 BLB14 WD14 DOUT14 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column
Xcolumn15 BL15 BLB15 WD15 DOUT15 PRE_GATE WEN_GATE SAE ISO_GATE HOLD_B ISO VDDP VDDAR VDD VSS column

* WIRE LOADS
* Estimates for the periphery. The array's own wires are in its extracted netlist, and the reduced
* array carries their estimates.
Cpre_gate PRE_GATE VSS 20f
Cwen_gate WEN_GATE VSS 20f
Ciso_gate ISO_GATE VSS 20f
Chold_b HOLD_B VSS 20f
Cvddp VDDP VSS 500f
.ends
