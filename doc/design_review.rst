Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. Each finding
below came with a failing case worked by hand. A second review of the plan added cases 9 to 12. The table gives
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
     - The reverse assist is a bias current mirrored from the regulator bias into leaker units selected by
       SKEW. T_HOLD is 3 us.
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
     - The median margin per sample is at least 100 mV at the hot corners, and the bitcell pull-up length is
       chosen for a tight retention-voltage spread.
     - drv (margin_mv, 5 samples, every corner)
   * - 7
     - In the installed kit sf is fast NMOS with slow PMOS, so the write corner is fs at 70 C, not sf_cold.
     - likely fails rw at fs_hot
     - The corners are tt, ss_cold, ff_hot, sf_hot and fs_hot, and write and SAE delay are sized at fs_hot.
     - rw at every corner; the crossing run of rw at fs and 0 C is not run yet
   * - 8
     - The CPU budget summed to more than the CI aim.
     - degrades the CI aim
     - The search deck keeps the controller's waits as the only activity in a hold and saves only measured nodes.
     - CI wall time in the README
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
     - The leaker unit is 0.5/4 um, about 50 nA from the NBIAS mirror, so that one unit still flips a canary in
       time and keeps the margin.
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
