Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. Each finding
below came with a failing case worked by hand. A second review of the plan added cases 9 to 12. A review of the
first cut and its measurements added cases 13 to 20, and the plan for the hold timer and the clock request went
to a reviewer who had no part in it and got only the requirement and the plan (cases 21 to 29). Cases 32 and 33 were
found in the testbench runs of the canary's redesign and of the drawn array, and cases 34 to 37 in a review of
main at commit f853ba4 and in runs with another mismatch draw. The table gives
the fix that the design carries and the testbench row that covers it. Where a case is not covered yet, the row
is on the open-items list (signoff/pending) and says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Canaries skewed only by off-state leakers move their weak node by about 0.2 mV/us at tt, so no canary
       flips in a hold of a few microseconds, every trial passes and the code ends far too low.
     - blocks the requirement
     - The reverse assist is a bias current mirrored from the regulator bias, into leaker units on the high
       node selected by SKEW and a PMOS source on the low node. The canaries' exposure is timed by the hold
       timer (case 24).
     - canary_flip (flip_us, every corner, every SKEW setting); search prints the loop-set voltage
   * - 2
     - In a trial hold with VDDP on, the sense-amplifier PMOS push current through the keepers into VDDAR, which
       the header cannot sink, so the comparator never trips.
     - blocks the canary search
     - A trial hold is a sleep. PGH is off, HOLD gates precharge, write drivers and isolation off from the
       always-on domain, and every PMOS from VDDP to a bit line has its n-well on VDD.
     - hold (inflow_ua at ff_hot, settle_error_mv)
   * - 3
     - With the header as a plain follower, the loop had two poles below crossover and no phase margin.
     - fails the stability rows
     - VDDAR is the Miller amplifier's output, so the VDDAR pole is the non-dominant one.
     - regulator_ac (phase and gain margin, codes 0, 16 and 31, bleeder and trial load)
   * - 4
     - During the discharge the amplifier rails the header gate, and VDDAR undershoots the code by 35 to 90 mV
       at ss_cold once the comparator trips.
     - misses the undershoot budget
     - The header gate is held at a replica bias while DIS_EN is high, and a settle window of 100 cycles
       follows the trip.
     - hold (undershoot_mv, every corner)
   * - 5
     - DAC units of w = 0.35 um give about 8.5 mV of tap error at 3 sigma.
     - can fail regulator accuracy
     - Units of w = 1.41 um.
     - regulator_dc under mismatch (error_mv, with dac_error_mv beside it)
   * - 6
     - A nominal canary margin of 80 mV leaves about 40% of mismatch samples below 40 mV.
     - likely fails the canary margin row
     - The bitcell pull-up length is chosen for a tight retention-voltage spread, and every SKEW setting keeps
       at least 49.1 mV in every sample (drv, CI run at commit 714f8dc). The default setting's margin is 59.5
       to 161.1 mV,
       above the project's own aim of 100 mV (case 32).
     - drv (margin_mv and margin_default_mv, 5 samples, every corner)
   * - 7
     - In the installed kit sf is fast NMOS with slow PMOS, so the write corner is fs at 70 C, not sf_cold.
     - likely fails rw at fs_hot
     - The corners are tt, ss_cold, ff_hot, sf_hot and fs_hot, and write and SAE delay are sized at fs_hot.
     - rw at every corner; rw at fs, 0 C and 1.62 V among the crossing runs (`make crossings`)
   * - 8
     - The CPU budget summed to more than the CI aim.
     - degrades the CI aim
     - The search deck keeps the controller's waits as the only activity in a hold and saves only measured nodes.
       Measured since: the holds are timed with the clock stopped (case 13), the DAC string is linear (case
       31) and the time step is capped at 20 ns. In the CI run at commit 509cb47 one search at tt took 410 s
       and CI took 3,250 s on 8 cores, within the 15 minutes and 60 minutes that the plan aims at.
     - CI wall time and the run cost table in the README; the run cost of every whole-loop run, printed by CI
   * - 9
     - Cc from VDDAR to the first-stage output closes a loop that inverts twice, so it is regenerative, and a
       margin computed as 180 + phase reads as ample.
     - fails stability while the rows pass
     - The error amplifier now drives the header gate directly, so the header is the second stage, and Cc with
       its nulling resistor runs from VDDAR to the header gate, around one inversion. The loop gain is broken at
       the amplifier's feedback input and its phase is unwrapped, so a loop that turns towards +180 deg fails.
     - regulator_ac (margins, and step_overshoot_mv from a VDDAR load step); the same bench with the amplifier
       inputs swapped was seen to print -180 deg
   * - 10
     - At SKEW = 0 (one leaker unit) the canary failure voltage drops by about 45 mV and its flip takes about
       three times longer, so trials that should fail pass.
     - loses data at a legal pin setting
     - SKEW selects 4 to 7 leaker units of a few nA, so the settings lie within 2 to 12 mV of one another,
       and every setting flips within 2 us and keeps the margin.
     - drv (margin_mv is the worst of the four settings) and canary_flip (flip_us is the worst of the four)
   * - 11
     - A discharge that times out in every trial leaves the canaries near full supply, so bisection ends at
       code 0 and CODE becomes 1 with CAL_FAIL high.
     - loses data in a later sleep
     - A timeout during calibration aborts the search, restores the supply and loads CODE with 31.
     - logic (the Icarus testbench's timeout case) and the controller co-simulation test in make test
   * - 12
     - A code calibrated at 0 C is used in a sleep at 70 C (or the reverse), and the margin can be used up by
       the temperature shift.
     - loses data after a temperature change
     - The margin is required across the temperature range, so each sample is swept at 0 C and at 70 C.
     - drv pairs the lower first-canary failure voltage with the higher worst-cell retention voltage
   * - 13
     - A clocked cycle costs about 28 ngspice time points, in a hold as much as in an access, because each clock
       edge restarts the time step at a few ps. A calibration counted about 2,400 cycles and cost about an hour
       at tt, so the search, retention, wake, sleep and macro testbenches never finished in CI (case 8).
     - blocks five binding rows
     - The long part of every hold is timed by the always-on hold timer with CLK stopped (CLK_REQ low). A
       calibration now takes 113 clocked cycles, and the testbench clock stops while CLK_REQ is low.
     - search at tt prints clocked_cycles and time_points; the run cost table of every whole-loop run in CI
   * - 14
     - With the canary skew on, hold entry parked the header at the bleeder current, so the canary load pulled
       VDDAR 77 mV below code 15 at tt and then 76 mV above it. Turning the skew on after settling is no cure,
       since a 0.3 to 2.7 uA load step dips VDDAR by about n Vt ln 9.
     - blocks the canary search
     - The header preset carries the selected leaker units from the start of the discharge, and the trip
       releases the park locally.
     - hold (trial_undershoot_mv and trial_overshoot_mv at SKEW 0 and 3, codes 0, 16 and 31, every corner);
       search (exposure_us and band_misses in every trial)
   * - 15
     - drv and canary_flip biased the canaries through a resistor of their own, so their leaker current was about
       a fifth below the product's, and the margin did not describe the macro.
     - the margin row measures another circuit
     - Both testbenches take NBIAS from the regulator's own bias.
     - drv (margin_mv), canary_flip (flip_us)
   * - 16
     - regulator_dc loaded VDDAR with 5 Mohm, not with the array's leakage at the corner and code.
     - the accuracy row may pass on a light load
     - The regulator is loaded with the array as transistors, and the testbench prints the load current.
     - regulator_dc (error_mv beside load_na)
   * - 17
     - With the clock stopped the controller cannot react to the trip, so a discharge that stops only when the
       controller sees CMP runs on to VSS.
     - loses data in every hold
     - The regulator stops the discharge and releases the park at the trip through an always-on latch, which
       also holds CMP for the controller's check after the timer.
     - hold (undershoot_mv); the controller co-simulation test (missed trip)
   * - 18
     - A sleep request withdrawn during hold entry still raised SLEEP_ACK, after which the chip may stop the
       clock with the macro held and READY low.
     - loses the macro's availability
     - SLEEP_ACK rises only if SLEEP is still high at the end of the timed hold, and a withdrawn request
       restores at once (see case 26).
     - logic (sleep withdrawn in the bias wait and in the timed hold)
   * - 19
     - The controller is RTL in co-simulation and draws no current, so the sleep figure leaves out its leakage.
     - sleep current understated, most at ff_hot
     - None yet. The sleep testbench says so, and the gate-level netlist of the controller is an open item.
     - sleep (current_ua); signoff/pending
   * - 20
     - The first testbenches drove every pin through a kit buffer from its own supply and loaded every output
       with a kit buffer, which added about 200 devices that belong to no block.
     - slows every whole-loop run
     - Pins are driven by a DAC bridge with 200 ps edges through 50 ohm, and each output load is the 2.1 fF input
       of the kit buffer that it stands for. The 16 columns share one HOLD, ISO and precharge gate driver.
     - rw, search and wake (time_points)
   * - 21
     - The comparator is biased only while DIS_EN is high, and its output can keep the last trial's trip level
       until the next DIS_EN, so the trip latch could set at once and stop the discharge near VDD.
     - blocks the search and makes the retention and sleep rows pass falsely
     - The comparator may set the latch only once reg_late, which follows REG_EN by 205 to 350 ns, is high,
       about 100 to 250 ns after DIS_EN.
     - search at every corner (trials back to back; exposure_us and band_misses); hold (discharge_us)
   * - 22
     - If the timer's detector were left at its tripped level while START is low, the next START would end at
       once and every second trial would abort.
     - fails the search
     - While START is low the ramp is held at VSS, the detector node is pulled to VDD and DONE is held low.
     - hold_timer (timer2_us, a second hold 290 ns after the first); search (trials back to back)
   * - 23
     - The parked header mirrors the Cc current of the discharge, so the discharge sees more than the VDDAR
       capacitance and the release step grows.
     - degrades the exposure budget
     - Four bias units feed the Cc side during the discharge, so the Cc current does not pass through the
       preset.
     - hold (discharge_us at most 2.07 us, settle_us at most 2.34 us, trial rows at every corner)
   * - 24
     - The timer starts with DIS_EN, so a late trip shortens the canaries' exposure and nothing in the macro
       flags it.
     - degrades the exposure budget
     - None in the circuit. The longest discharge and settling (3.78 us at fs_hot) leave at least 3.8 us of the
       shortest timer (7.65 us at ff_hot), against a worst flip time of 1.73 us (canary_flip at ss_cold, CI run at commit 714f8dc).
     - search (exposure_us, the shortest exposure of the passing trials, at every corner); hold (discharge_us,
       settle_us); hold_timer (timer_us)
   * - 25
     - The timer current varies by about 8% at one sigma under mismatch, so the shortest timer at ff_hot could
       fall near 6.2 us at three sigma.
     - degrades the exposure budget
     - None yet. Eight mismatch samples at ff_hot gave 7.18 to 8.12 us, which still leaves more than 3 us of
       exposure after the longest discharge and settling at that corner (2.81 us).
     - hold_timer under mismatch (run by hand at ff_hot); retention runs its search under mismatch
   * - 26
     - A sleep request withdrawn during hold entry waited out the whole timer with the clock stopped, about
       12 us at ss_cold before the first read.
     - degrades the wake time
     - The hold timer takes the calibration flag and gives the clock back when a sleep entry's request falls,
       and the controller restores at the next edge.
     - logic (READY within 700 ns of a withdrawn request); hold_timer (clk_req_errors, withdrawn case)
   * - 27
     - The testbench clock gate had transport delay, so a clock that stopped right after a rising edge left a
       short low pulse.
     - minor
     - The clock stops through a run flag that CLK_REQ sets at once and that is cleared only at a falling edge,
       as behind a latch-based clock gate. An inertial delay, tried first, left the clock stuck low after one
       sleep entry (search at fs_hot). The search at fs_hot finished after the change (CI run at commit 046b1fc).
     - search at every corner; retention and wake (clocked_cycles)
   * - 28
     - If SLEEP_ACK fell only with READY, a sleep request raised again during the restore would stop the clock
       in the middle of it.
     - minor
     - None needed: SLEEP_ACK falls at the edge where SLEEP is seen low, before the restore.
     - logic (sleep and wake cases)
   * - 29
     - An asynchronous reset during a hold turns PGH and PSW on and releases HOLD and ISO at once, and READY can
       rise before VDDP has had its 20 restore cycles.
     - minor
     - None yet. Listed in signoff/pending.
     - none
   * - 30
     - The full array's operating point failed gmin and source stepping under sign-off's ngspice settings, and
       its transient fallback was repeated at each analog and event-driven pass, so retention at tt never left
       the operating point within its 45 minutes.
     - blocks the retention row
     - Every whole-loop testbench's supply and reference are 0 V at the operating point and ramp up from 20 ns
       to 120 ns, and its driver starts at 300 ns. The retention testbench's hard limit is 40 us, so a stalled
       run ends with no bits counted instead of running out its time. Until the DAC string became linear
       (case 31) only the retention testbench powered up.
     - search, retention, macro, wake, sleep and rw at every corner and sample that their rows name
   * - 31
     - The kit's res_xhigh_po model has a negative-resistance branch above about 144 V across one DAC unit, and
       a Newton step at a code change reached it in one run, driving VREF to 5.7 V and NBIAS from 0.53 to 0.67 V.
     - makes the search and retention rows fail or pass falsely
     - The DAC string is res_high_po, a linear resistor in the kit's ngspice models, with the same 33 kohm a
       unit, so neither the state nor the model's overflow messages in gmin stepping can arise from it. A
       whole-loop run whose VREF leaves 1.15 to 1.25 V after the power-up ramp counts as unfinished, so a
       state of this kind elsewhere fails its row.
     - search, retention, macro, wake and sleep (vref_min_mv, vref_max_mv); drv at every corner and sample
   * - 32
     - Found in the drv runs of the first cut: the canaries failed 163 to 302 mV above the worst cell at the
       default SKEW, because 50 nA leakers made them fail near the pull-up's threshold while the worst cell
       fails in subthreshold, and because they were skewed on the high node only while the worst cell at
       fs_hot loses its low node. The loop set VDDAR 480 to 760 mV.
     - wastes the technique's power saving
     - The canary is skewed on both nodes with currents of a few nA, and its low-side devices are a third as
       wide, so it still flips within 2 us. The default setting's margin fell to 59.5 to 161.1 mV (CI run at commit 714f8dc). Lower needs a
       canary that fails where its devices carry less current, and its flip then outlasts the 2 us that the
       exposure allows; three attempts are in the design notes (Canary tracking). Listed in signoff/pending.
     - drv (margin_default_mv for the canary_tracking row, margin_mv), canary_flip (flip_us), hold (trial rows),
       at every corner
   * - 33
     - Found while checking the drawn array: with 50 ns time steps and no breakpoint inside the 0.2 us return of
       VDDAR, ngspice flipped 14 to 19 cells of the extracted array at tt and 128 at ff_hot.
     - makes the retention rows fail falsely
     - The array's own testbench puts a point every 10 ns in the return, and the whole-loop testbenches cap the
       step at 20 ns (10 ns in rw).
     - array_hold (extracted array, every corner); retention_256 and rw_checkerboard on the extracted array at
       every corner
   * - 34
     - With another mismatch draw (seed 7) at sf, the DAC's code lines DC0 to DC3 sat at 0.34 to 0.58 V while
       the controller drove them high, and VDAC followed another code. Each DAC code buffer wrote its true
       output to a node named d1 to d4, which SPICE folds onto the port of the same name, so it was a latch
       that the controller's buffer had to overpower.
     - makes the search and retention rows pass or fail falsely
     - The select lines are named sel0 to sel4 and sel0_b to sel4_b. Every whole-loop run fails when a DAC input
       spends more than 20 ns between 20% and 80% of VDD, or VDAC is more than 10 mV from the code register when
       a hold timer ends or a restore begins (from 2 us on).
     - search, retention, macro, wake, sleep and rw (dac_input_off_ns, dac_error_mv) at every corner and sample
   * - 35
     - A reset inside a trial hold or in sleep turned PGH and PSW on and released HOLD and ISO at once, and READY
       could rise before VDDP had had its restore cycles.
     - loses data at a reset
     - Reset holds the macro in its sleep state, the regulator on at code 31, and its release runs the restore
       before READY. The array keeps its data through a reset.
     - logic (resets in a trial hold, in sleep and with SLEEP held; logic_reset fails on any unknown output) and
       the controller co-simulation test
   * - 36
     - A calibration that ends with CAL_FAIL sets code 31, and one whose trials all pass sets code 1, so either
       could pass every locked row.
     - makes the search and retention rows pass falsely
     - The search prints cal_fail, band_misses and exposure_us, and each is a row of the project's own.
     - search_cal_fail and search_band_misses (at most 0) and search_exposure (at least 3 us) at every corner
   * - 37
     - With another mismatch draw at sf, the regulator's res_xhigh_po zero resistor overflowed a power in the
       kit's model and ended the run.
     - voids a run, and so fails CI
     - The bias string and the zero resistor are res_high_po, linear in the kit's ngspice models, to the same
       resistance at tt; a .noise run gave the string its thermal noise.
     - regulator_ac, hold and hold_timer at every corner; every whole-loop testbench
