.subckt regulator VDD VSS VREF VDAC VDDAR REG_EN DIS_EN SKEW_EN NBIAS CMP SKA SKB SKC

* CONTROL
xreg_en_bp reg_en_b REG_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic throughout
xreg_en_bn reg_en_b REG_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdis_en_bp dis_en_b DIS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdis_en_bn dis_en_b DIS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REG_EN DELAY
* reg_late follows REG_EN about 300 ns late and falls with it. It keeps the header parked through
* the bias wait of 100 ns, while VDDAR is still at VDD, and it arms the comparator, which then cannot
* set the latch until about 200 ns after DIS_EN. The earliest trip comes 0.5 us after DIS_EN. The
* delay is a bias current into a MOS capacitor. A long res_xhigh_po here found a false operating
* point with its far end at 4 kV, where the body equation turns negative, and held reg_late low.
xlatesrc late_src pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 300 nA
xlatesw late_rc reg_en_b late_src VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclate VSS late_rc VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets the delay with the 300 nA
xlaterst late_rc reg_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_bp late_b late_rc VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate_bn late_b late_rc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreg_latep reg_late late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreg_laten reg_late late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIP LATCH
* An always-on NAND latch, set by the armed comparator and cleared while DIS_EN is low. CMP is its
* flag for the controller.
xset_bp1 set_b cmp_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_bp2 set_b reg_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_bn1 set_b cmp_out set_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_bn2 set_mid reg_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrippedp1 tripped set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrippedp2 tripped clear_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrippedn1 tripped set_b trip_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrippedn2 trip_mid clear_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_bp1 clear_b DIS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_bp2 clear_b tripped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_bn1 clear_b DIS_EN clear_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_bn2 clear_mid tripped VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtripped_bp tripped_b tripped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtripped_bn tripped_b tripped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflagp CMP tripped_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflagn CMP tripped_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISCHARGE ENABLE
* The discharge runs while DIS_EN is high and the latch is clear.
xdischargep1 dis_mid dis_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdischargep2 discharge tripped dis_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdischargen1 discharge dis_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdischargen2 discharge tripped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdischarge_bp discharge_b discharge VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdischarge_bn discharge_b discharge VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PARK
* The Cc side of Rz, and through Rz the header gate, sit on the replica whenever the loop is not
* regulating: from REG_EN low, through the bias wait and the discharge, to the trip. Parked in
* advance, Cc does not drag VDDAR down at the start of the discharge, and the amplifier input sits
* on VDAC meanwhile.
xparkp1 park reg_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkp2 park discharge_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkn1 park reg_late park_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xparkn2 park_mid discharge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpark_bp park_b park VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpark_bn park_b park VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The replica keeps running into its own diode from the trip until DIS_EN falls. Switched off at the
* trip, its drains fell and kicked SKA, SKB, SKC and NBIAS down by about 25 mV, which cut the canary
* load and lifted VDDAR by up to 25 mV.
xrep_on_bp1 rep_mid park VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_on_bp2 rep_on_b DIS_EN rep_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_on_bn1 rep_on_b park VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_on_bn2 rep_on_b DIS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep_onp rep_on rep_on_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrep_onn rep_on rep_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* About 6.1 Mohm from VREF sets 100 nA into the NBIAS diode. The canary skew leakers mirror NBIAS. The
* bias, the PMOS bias and the amplifier run at all times, since from cold they need several
* microseconds to settle, longer than a discharge. SKEW_EN is not needed inside.
* The string is res_high_po, which the kit models as a linear resistor. The res_xhigh_po string that stood
* here overflowed its body equation in gmin stepping under mismatch at sf (design notes).
xrbias1 VREF rb0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6 $ 16 units of 382 kohm
xrbias2 rb0_1 rb0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias3 rb0_2 rb0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias4 rb0_3 rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias5 rb1 rb1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias6 rb1_1 rb1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias7 rb1_2 rb1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias8 rb1_3 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias9 rb2 rb2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias10 rb2_1 rb2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias11 rb2_2 rb2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias12 rb2_3 rb3 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias13 rb3 rb3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias14 rb3_1 rb3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias15 rb3_2 rb3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xrbias16 rb3_3 NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=382.6
xbiasdiode NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the NBIAS unit, 100 nA

xpsink pbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the PMOS diode
xpdiode pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS bias unit, 100 nA

* AMPLIFIER
* While the gate is parked the amplifier compares VDAC with itself, so it leaves the discharge
* balanced instead of saturated, and the released gate does not jump by its slew current across Rz.
xfbn VDDAR park_b fb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp VDDAR park fb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbrefn VDAC park fb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbrefp VDAC park_b fb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp VDD VSS VDAC fb pbias gate error_amp

* HEADER
* The header is the second stage of the Miller amplifier. Cc and Rz run from VDDAR to the header
* gate, around the header's own inversion, so the Miller loop is negative. A Cc from VDDAR to an
* earlier, non-inverting node would be regenerative.
xheader VDDAR gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units keep 1.5 uA in weak inversion
xrz1 gate rz_mid VSS sky130_fd_pr__res_high_po w=0.35 l=299.2 $ about 600 kohm in two, 2.5/gm of the header at the bleeder current puts a zero near crossover
xrz2 rz_mid rz VSS sky130_fd_pr__res_high_po w=0.35 l=299.2
xcc rz VDDAR sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ about 2 pF

* HEADER PRESET
* While parked the header gate sits on a replica of the header at six times its current, so the
* header carries the load that it will see at the trip. The replica mirrors the bleeder from NBIAS and,
* during calibration, the selected canary leakers from SKA, SKB and SKC, which carry exactly the
* leaker bias. Six times the load keeps the replica stiff against the Cc current of the discharge.
* The canary part mixes W = 1 um and W = 0.5 um at L = 1 um, which ran 16% strong at fs and 15% strong at
* sf against the L = 4 um leaker when the leakers sank 50 nA a unit. At a few nA a unit it carries little of
* the preset, and the bleeder part is trimmed on the hold testbench (trial overshoot at ss_cold).
xgrepsink grep_src NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the W=0.5 part about 6 NBIAS units against 12, since the leakers now add only a few nA
xgrepsink2 grep_src NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrepska1 grep_src SKA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=56 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the W=0.5 part, 6 x 64 leaker units
xgrepska2 grep_src SKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=72 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrepskb1 grep_src SKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 x 16 leaker units
xgrepskb2 grep_src SKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrepskc1 grep_src SKC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 6 x 32 leaker units
xgrepskc2 grep_src SKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 m=36 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgrepsw grep rep_on grep_src VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few uA, six times the bleeder and the leakers
xgrepdiode grep grep VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six times the header

* During the discharge Cc draws about Cc/C(VDDAR) of the discharge current through the Rz hold gate
* and the replica, which would leave the header about 0.3 uA strong at the trip. Four bias units,
* against 16 of the discharge diode on the same bias, feed most of it straight into the Cc side.
xgrepcomp grep_comp pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgrepcompsw rz discharge_b grep_comp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Only the Cc side of Rz is held, and the gate follows it through Rz, since the amplifier is balanced
* while parked. A switch on the gate itself dropped its charge on the small gate node at release, and
* the 5 mV step lifted VDDAR by 10 mV at ff_hot with seven units.
xrzholdn grep park rz VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W = 1 um left 10 mV of Cc current across it
xrzholdp grep park_b rz VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* The comparator stays on for the whole timed hold. Switched off by the latch, its output fell before
* the latch had flipped and left it half set at ff_hot.
xcmp VDD VSS VDDAR VDAC pbias DIS_EN cmp_out comparator

* DECAP
* Accumulation-mode PMOS with the n-well on VSS holds about 8 fF/um2 down to 0.3 V.
xdecap1 VSS VDDAR VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two of these, Cc and the array give VDDAR about 5 pF
xdecap2 VSS VDDAR VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends regulator
