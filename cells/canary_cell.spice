.subckt canary_cell BL BLB WL VDDAR VSS VDD SKA SKB SKC SKP

* LATCH
xpul q qb VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=2.8 l=0.16 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x bitcell area, its drive against the leakers sets the failure voltage
xpur qb q VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 4x bitcell area at minimum length, so that QB rises fast once Q gives way
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x bitcell area
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a third of the first cut, since a wider one loads both nodes and slows the flip

* ACCESS
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4x bitcell area
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the pull-down, as in the bitcell

* LEAKERS ON Q
* Each unit mirrors 1/80 of the skew diode's 100 nA. SKA carries four units, SKB one and SKC two.
xleaka1 q SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleaka2 q SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleaka3 q SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleaka4 q SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakb q SKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc1 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleakc2 q SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SOURCE ON QB
xsrc qb SKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 nA, 1/25 of the SKP diode

.ends canary_cell
