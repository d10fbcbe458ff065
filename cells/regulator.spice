.subckt regulator VDD VSS VREF VDAC VDDAR REG_EN DIS_EN SKEW_EN NBIAS CMP SKA SKB SKC

* CONTROL
xbenp1 ben_mid REG_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic throughout
xbenp2 bias_en_b SKEW_EN ben_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbenn1 bias_en_b REG_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbenn2 bias_en_b SKEW_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbeip bias_en bias_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbein bias_en bias_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdenp dis_en_b DIS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdenn dis_en_b DIS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge runs while DIS_EN is high and CMP is still low
xdisp1 dis_mid dis_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdisp2 discharge CMP dis_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdisn1 discharge dis_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdisn2 discharge CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdisip discharge_b discharge VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdisin discharge_b discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* About 6 Mohm from VREF sets 100 nA into the NBIAS diode. The canary skew leakers mirror NBIAS.
xrbias1 VREF rb1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=207
xrbias2 rb1 rb2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=207
xrbias3 rb2 rb3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=207
xrbias4 rb3 rb4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=207
xbiassw rb4 bias_en NBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the NBIAS unit, 100 nA
xbiasoff NBIAS bias_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpsink psink NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the PMOS diode
xpsinksw pbias REG_EN psink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS bias unit, 100 nA
xpoff pbias REG_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AMPLIFIER
xamp VDD VSS VDAC VDDAR pbias gate error_amp

* HEADER
* The header is the second stage of the Miller amplifier. Cc and Rz run from VDDAR to the header
* gate, around the header's own inversion, so the Miller loop is negative. A Cc from VDDAR to an
* earlier, non-inverting node would be regenerative.
xheader VDDAR gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units keep 1.5 uA in weak inversion
xgateoff gate REG_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrz gate rz VSS sky130_fd_pr__res_xhigh_po w=0.35 l=81 $ about 600 kohm, 2.5/gm of the header at the bleeder current puts a zero near crossover
xcc rz VDDAR sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ about 2 pF

* HOLD
* While DIS_EN is high the gate is parked on a replica of the header at 25 nA per unit, so the header
* restarts near the bleeder current. During the discharge the replica also carries the Cc current
* (about 1.5 uA), so it is released only when DIS_EN falls, two or three cycles after the trip, once
* it has settled back.
xgrepsink grep_src NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for little load on NBIAS, about 1.2 uA
xgrepsw grep DIS_EN grep_src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrepdiode grep grep VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six times the header
xgrepn grep DIS_EN gate VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrepp grep dis_en_b gate VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The Cc side of Rz is held as well. Otherwise the Cc current of the discharge leaves about 100 mV
* across Rz, and the gate steps down by that much when it is released.
xrzholdn grep DIS_EN rz VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzholdp grep dis_en_b rz VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEEDER
xbleed bleed_src NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 200 nA
xbleedsw VDDAR REG_EN bleed_src VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DISCHARGE
* The discharge is a 5 uA mirror rather than a switch, so it stays in saturation down to code 0 and
* VDDAR falls at a steady rate into the comparator trip.
xdsrc dis_src pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for little load on pbias, about 300 nA
xdsw dis_gate discharge_b dis_src VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddiode dis_gate dis_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoff dis_gate discharge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdischarge VDDAR dis_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 times the diode, 5 uA

* COMPARATOR
xcmp VDD VSS VDDAR VDAC pbias DIS_EN CMP comparator

* DECAP
* Accumulation-mode PMOS with the n-well on VSS holds about 8 fF/um2 down to 0.3 V.
xdecap1 VSS VDDAR VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two of these, Cc and the array give VDDAR about 5 pF
xdecap2 VSS VDDAR VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends regulator
