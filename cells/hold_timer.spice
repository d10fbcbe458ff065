.subckt hold_timer START CAL SLEEP SLEEP_ACK DONE CLK_REQ NBIAS VDD VSS

* INPUT
* Logic PMOS are hvt throughout. Off, a pfet_01v8 of 0.84/0.15 leaks about 21 nA at ff_hot and the
* hvt device about 28 pA, and most of this block sits idle for the whole of sleep.
xstartp start_b START VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstartn start_b START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RUN
xrunp1 run_mid start_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunp2 run done_int run_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn1 run start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrunn2 run done_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CHARGING CURRENT
* The sink and the PMOS diode are series pairs of the NBIAS unit, at half its current, twice its area
* and half its channel-length modulation. The charger is two such pairs, so the ramp takes one NBIAS
* unit's current.
xsink1 sink NBIAS sink_s VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 sink_s NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinksw pgate run sink VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switched at the drain, so NBIAS sees only overlap charge
xpdiode1 pd_s1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode2 pgate pgate pd_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff pgate run VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcharge1 ch_s1 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge2 ramp pgate ch_s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge3 ch_s2 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge4 ramp pgate ch_s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset ramp start_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor from VDD well inside the controller's 30-cycle gap

* TIMING CAPACITOR
* The length is set by the width W of these four units: about 2.0 + 0.74 W us at ff_hot, 2.6 + 0.91 W
* at tt and 3.3 + 1.10 W at ss_cold, W in um. NMOS gate capacitors are used rather than MIM. The MIM
* capacitance moves with the cap corner the same way as the threshold and the resistor, and a MIM
* version ran from 7.3 us at ff_hot to 15.9 us at ss_cold. The NMOS gate holds less charge at the
* threshold when the threshold is high, which cancels most of that.
xcap1 VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.204 as=2.204 pd=15.78 ps=15.78
xcap2 VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.204 as=2.204 pd=15.78 ps=15.78
xcap3 VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.204 as=2.204 pd=15.78 ps=15.78
xcap4 VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.204 as=2.204 pd=15.78 ps=15.78

* THRESHOLD
* The detector is a copy of the NBIAS diode against four times the charging current, so it trips a
* few tens of mV above the NBIAS level, whatever VDD is. The charge that the capacitor takes above
* the NBIAS level narrows the spread over the corners.
xdet det ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1 det pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 det pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 det pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 det pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetcap det VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF against the kicks from pgate and the trigger when DONE rises
xdetup det START VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Once DONE is high the ramp is pulled to VDD, so the detector stays tripped with the mirror cut.
xhold ramp trip_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SCHMITT TRIGGER
* A plain inverter here chattered. The detector output moves slowly and takes kicks from pgate and
* from its own load when the later stages switch, and the hysteresis holds DONE through them.
xstp1 st_p det VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp2 trip det st_p VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstp3 st_p trip VSS VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn1 st_n det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn2 trip det st_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn3 st_n trip VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DONE OUTPUT
* trip_b is gated by START, so DONE stays low while VDD comes up and the detector node lags it.
xtbp1 trip_b trip VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtbp2 trip_b START VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtbn1 trip_b trip tb_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbn2 tb_mid START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip done_int trip_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdin done_int trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdop DONE trip_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdon DONE trip_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK REQUEST
* CLK_REQ = not (run and (CAL or SLEEP) or SLEEP and SLEEP_ACK). A sleep entry whose request is withdrawn
* gets its clock back at once, so the controller can restore without waiting for the timer.
xcrp1 cr_mid SLEEP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrp2 cr_mid SLEEP_ACK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrp3 CLK_REQ run cr_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrp4 cr_cal CAL cr_mid VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrp5 CLK_REQ SLEEP cr_cal VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrn1 CLK_REQ SLEEP cr_nmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrn2 cr_nmid SLEEP_ACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrn3 CLK_REQ run cr_run VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrn4 cr_run CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrn5 cr_run SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hold_timer
