.subckt error_amp VDD VSS REF FB PBIAS OUT

* TAIL
* About 220 nA in all. Less current leaves the loop slow to settle after a hold entry at the fast
* PMOS corner, and more costs gain margin at trial load at ss_cold.
xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit, 100 nA
xtailtrim1 tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 60 nA
xtailtrim2 tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 60 nA

* INPUT PAIR
* The n-well is on VDD, not on the tail. With the well on the tail, the falling FB input drags the
* tail down through the gate-to-well capacitance during the discharge and the amplifier starves.
xinref ref_d REF tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 64 um2, offset about 3 mV sigma with the mirrors
xinfb fb_d FB tail VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* MIRRORS
* A symmetrical load lets the output reach the header gate level, which the pair alone cannot reach
* at code 0.
xfbdiode fb_d fb_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um2 for offset
xfbmirror OUT fb_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefdiode ref_d ref_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrefmirror pmirror ref_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdiode pmirror pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2 for offset
xpmirror OUT pmirror VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STANDING FEED
* About 50 nA is fed into each NMOS diode so that the starved side does not collapse while the pair
* is saturated during a discharge. Without it the mirror recovers slowly after release and VDDAR
* is still 5 to 15 mV below the code at the end of the settle window at ff_hot. The two feeds cancel
* at the output.
xfbfeed fb_d PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate for little load on PBIAS
xreffeed ref_d PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends error_amp
