.subckt column_gate PRE_B WEN SAE HOLD PRE_GATE WEN_GATE ISO_GATE HOLD_B VDD VSS

* HOLD
* Every PMOS that is off in HOLD is HVT, because a standard pfet_01v8 leaks about 23 nA/um at ff_hot
* against a few pA/um for the HVT device. HVT devices in a pull-up path are half as wide again.
xhold_inv_p HOLD_B HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 32 keeper gates and the write NAND
xhold_inv_n HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE
* The line carries 16 x 3.84 um of PMOS gate and the wire across the columns, about 140 fF, so the
* final inverter runs at a fanout near 3.5.
xpre_nor_pa pre_nor_mid PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpre_nor_pb pre_n HOLD pre_nor_mid VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 m=3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpre_nor_na pre_n PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpre_nor_nb pre_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpre_inv_p PRE_GATE pre_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpre_inv_n PRE_GATE pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* ISOLATION
* Each column fires its sense amplifier from its own tap of this line, two inverters after the
* isolation devices, so the order of isolation and firing holds at the far end of the wire.
xiso_nor_pa iso_nor_mid SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xiso_nor_pb iso_n HOLD iso_nor_mid VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 m=3 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xiso_nor_na iso_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xiso_nor_nb iso_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xiso_inv_p ISO_GATE iso_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 m=4 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 16 x 3.26 um of gate and the wire
xiso_inv_n ISO_GATE iso_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* WRITE
xwen_nand_pa wen_n WEN VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xwen_nand_pb wen_n HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xwen_nand_na wen_n WEN wen_nand_mid VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xwen_nand_nb wen_nand_mid HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xwen_inv_p WEN_GATE wen_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 m=6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 32 write pass gates of 2 um and the wire
xwen_inv_n WEN_GATE wen_n VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=2 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

.ends column_gate
