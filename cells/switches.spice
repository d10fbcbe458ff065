.subckt switches VDD VSS VDDP VDDAR PGH_EN PSW_EN

* PGH DRIVER
xpgh1n pgh1 PGH_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgh1p pgh1 PGH_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgh2n pgh2 pgh1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgh2p pgh2 pgh1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgh3n pgh_gate pgh2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the switch on in a few ns
xpgh3p pgh_gate pgh2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PGH
xpgh VDDP pgh_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 600 um, under 50 mV at 5 mA at ss_cold

* PSW DRIVER
xpsw1n psw1 PSW_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsw1p psw1 PSW_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsw2n psw2 psw1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsw2p psw2 psw1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsw3n psw_gate psw2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsw3p psw_gate psw2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PSW
xpsw VDDAR psw_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um, restores VDDAR in 100 ns and leaks a few nA when off

.ends switches
