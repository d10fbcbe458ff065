.subckt dac VREF D0 D1 D2 D3 D4 VDAC VDD VSS

* STRING
* 60 units of 20 mV in res_high_po, about 33.3 kohm each, so the string draws 0.6 uA from the 1.2 V reference.
* res_high_po is a linear resistor in the kit's ngspice model. The res_xhigh_po string that stood here had a
* negative-resistance branch above about 144 V across one unit, where Newton steps at a code change or in gmin
* stepping left whole-loop runs in a false state or ended them with an overflow (design notes). w = 0.69 um puts
* each unit near 0.5 % sigma (body 0.0355 / sqrt(w l)), l = 70.2 um sets 317 ohm/sq x 102 squares plus two heads.
xunit1 tap1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit3 tap3 tap2 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit4 tap4 tap3 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit5 tap5 tap4 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit6 tap6 tap5 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit7 tap7 tap6 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit8 tap8 tap7 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit9 tap9 tap8 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit10 tap10 tap9 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit11 tap11 tap10 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit12 tap12 tap11 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit13 tap13 tap12 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit14 tap14 tap13 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit15 tap15 tap14 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit16 tap16 tap15 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit17 tap17 tap16 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit18 tap18 tap17 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit19 tap19 tap18 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit20 tap20 tap19 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit21 tap21 tap20 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit22 tap22 tap21 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit23 tap23 tap22 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit24 tap24 tap23 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit25 tap25 tap24 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit26 tap26 tap25 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit27 tap27 tap26 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit28 tap28 tap27 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit29 tap29 tap28 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit30 tap30 tap29 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit31 tap31 tap30 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit32 tap32 tap31 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit33 tap33 tap32 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit34 tap34 tap33 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit35 tap35 tap34 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit36 tap36 tap35 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit37 tap37 tap36 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit38 tap38 tap37 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit39 tap39 tap38 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit40 tap40 tap39 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit41 tap41 tap40 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit42 tap42 tap41 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit43 tap43 tap42 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit44 tap44 tap43 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit45 tap45 tap44 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit46 tap46 tap45 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit47 tap47 tap46 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit48 tap48 tap47 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit49 tap49 tap48 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit50 tap50 tap49 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit51 tap51 tap50 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit52 tap52 tap51 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit53 tap53 tap52 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit54 tap54 tap53 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit55 tap55 tap54 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit56 tap56 tap55 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit57 tap57 tap56 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit58 tap58 tap57 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit59 tap59 tap58 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2
xunit60 VREF tap59 VSS sky130_fd_pr__res_high_po w=0.69 l=70.2

* CODE BUFFERS
* The select lines are named apart from the D ports because SPICE folds case. A true output named d0 was
* the port D0 itself, which closed each buffer into a latch that the controller's output had to overpower,
* and at sf and 0 C under mismatch one line stayed at 0.5 V (design notes).
xbn0 sel0_b D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverters, the tree gates are the only load
xbp0 sel0_b D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn0 sel0 sel0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp0 sel0 sel0_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 sel1_b D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 sel1_b D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn1 sel1 sel1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 sel1 sel1_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 sel2_b D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 sel2_b D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn2 sel2 sel2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 sel2 sel2_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3 sel3_b D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 sel3_b D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn3 sel3 sel3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 sel3 sel3_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn4 sel4_b D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4 sel4_b D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtn4 sel4 sel4_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp4 sel4 sel4_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SELECTION TREE
xs0_0an tap15 sel0_b m1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gates keep the tree junction load, and so the settling time, small
xs0_0ap tap15 sel0 m1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_0bn tap16 sel0 m1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_0bp tap16 sel0_b m1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_1an tap17 sel0_b m1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_1ap tap17 sel0 m1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_1bn tap18 sel0 m1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_1bp tap18 sel0_b m1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2an tap19 sel0_b m1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2ap tap19 sel0 m1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2bn tap20 sel0 m1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_2bp tap20 sel0_b m1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3an tap21 sel0_b m1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3ap tap21 sel0 m1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3bn tap22 sel0 m1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_3bp tap22 sel0_b m1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4an tap23 sel0_b m1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4ap tap23 sel0 m1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4bn tap24 sel0 m1_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_4bp tap24 sel0_b m1_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5an tap25 sel0_b m1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5ap tap25 sel0 m1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5bn tap26 sel0 m1_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_5bp tap26 sel0_b m1_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6an tap27 sel0_b m1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6ap tap27 sel0 m1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6bn tap28 sel0 m1_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_6bp tap28 sel0_b m1_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7an tap29 sel0_b m1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7ap tap29 sel0 m1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7bn tap30 sel0 m1_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_7bp tap30 sel0_b m1_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8an tap31 sel0_b m1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8ap tap31 sel0 m1_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8bn tap32 sel0 m1_8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_8bp tap32 sel0_b m1_8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9an tap33 sel0_b m1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9ap tap33 sel0 m1_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9bn tap34 sel0 m1_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_9bp tap34 sel0_b m1_9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10an tap35 sel0_b m1_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10ap tap35 sel0 m1_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10bn tap36 sel0 m1_10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_10bp tap36 sel0_b m1_10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11an tap37 sel0_b m1_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11ap tap37 sel0 m1_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11bn tap38 sel0 m1_11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_11bp tap38 sel0_b m1_11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12an tap39 sel0_b m1_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12ap tap39 sel0 m1_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12bn tap40 sel0 m1_12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_12bp tap40 sel0_b m1_12 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13an tap41 sel0_b m1_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13ap tap41 sel0 m1_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13bn tap42 sel0 m1_13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_13bp tap42 sel0_b m1_13 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14an tap43 sel0_b m1_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14ap tap43 sel0 m1_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14bn tap44 sel0 m1_14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_14bp tap44 sel0_b m1_14 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_15an tap45 sel0_b m1_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_15ap tap45 sel0 m1_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_15bn tap46 sel0 m1_15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs0_15bp tap46 sel0_b m1_15 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs1_0an m1_0 sel1_b m2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_0ap m1_0 sel1 m2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_0bn m1_1 sel1 m2_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_0bp m1_1 sel1_b m2_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1an m1_2 sel1_b m2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1ap m1_2 sel1 m2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1bn m1_3 sel1 m2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_1bp m1_3 sel1_b m2_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2an m1_4 sel1_b m2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2ap m1_4 sel1 m2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2bn m1_5 sel1 m2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_2bp m1_5 sel1_b m2_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3an m1_6 sel1_b m2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3ap m1_6 sel1 m2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3bn m1_7 sel1 m2_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_3bp m1_7 sel1_b m2_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4an m1_8 sel1_b m2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4ap m1_8 sel1 m2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4bn m1_9 sel1 m2_4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_4bp m1_9 sel1_b m2_4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5an m1_10 sel1_b m2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5ap m1_10 sel1 m2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5bn m1_11 sel1 m2_5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_5bp m1_11 sel1_b m2_5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6an m1_12 sel1_b m2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6ap m1_12 sel1 m2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6bn m1_13 sel1 m2_6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_6bp m1_13 sel1_b m2_6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7an m1_14 sel1_b m2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7ap m1_14 sel1 m2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7bn m1_15 sel1 m2_7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_7bp m1_15 sel1_b m2_7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs2_0an m2_0 sel2_b m3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0ap m2_0 sel2 m3_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0bn m2_1 sel2 m3_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_0bp m2_1 sel2_b m3_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1an m2_2 sel2_b m3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1ap m2_2 sel2 m3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1bn m2_3 sel2 m3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_1bp m2_3 sel2_b m3_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2an m2_4 sel2_b m3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2ap m2_4 sel2 m3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2bn m2_5 sel2 m3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_2bp m2_5 sel2_b m3_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3an m2_6 sel2_b m3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3ap m2_6 sel2 m3_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3bn m2_7 sel2 m3_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_3bp m2_7 sel2_b m3_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs3_0an m3_0 sel3_b m4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_0ap m3_0 sel3 m4_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_0bn m3_1 sel3 m4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_0bp m3_1 sel3_b m4_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1an m3_2 sel3_b m4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1ap m3_2 sel3 m4_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1bn m3_3 sel3 m4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3_1bp m3_3 sel3_b m4_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs4_0an m4_0 sel4_b VDAC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4_0ap m4_0 sel4 VDAC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4_0bn m4_1 sel4 VDAC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4_0bp m4_1 sel4_b VDAC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dac
