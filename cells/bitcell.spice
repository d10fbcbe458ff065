.subckt bitcell BL BLB WL VDDAR VSS

* LATCH
xpul q qb VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.25 balances pull-up against pull-down leakage between fs and sf, and narrows the Vth spread
xpur qb q VDDAR VDDAR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beta ratio 2 over the pass gate, L=0.25 for a tighter Vth spread
xpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ACCESS
xpgl BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ strong enough to overwrite a fast pull-up at fs_hot
xpgr BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bitcell
