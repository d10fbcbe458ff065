.subckt canary_cell BL BLB WL VDDAR VSS SKA SKB SKC

* LATCH
xpul q qb VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=2.8 l=0.16 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x bitcell area, its drive against the leakers sets the failure voltage
xpur qb q VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x bitcell area at minimum length, so that QB rises fast once Q gives way
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x bitcell area
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ twice the pass gate, so a read keeps QB low

* ACCESS
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x bitcell area
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ overpowers the pull-up when Q=1 is written

* LEAKERS ON Q
* Each unit mirrors the NBIAS diode (W=1 L=4) at half its width, about 50 nA,
* enough for a 1-unit canary to flip within 2 us at ss_cold.
xleaka q SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakb1 q SKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakb2 q SKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc1 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc2 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc3 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc4 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends canary_cell
