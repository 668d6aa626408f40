Design review of the plan
=========================

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it and reported the faults below, each with its failing
case. The plan was fixed for each one, and every finding is tied to the bench or run that watches
it in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The read window was 4 or 5 ticks once every edge had its own tick, too short for 0.2 %
       settling at 55 deg, and plates stepped on different ticks put 0.3 pC on the mass.
     - blocker
     - Tick table written out: step at tick 5 with both plates on one tick, signal sample ends at
       tick 11, every break one tick before its make. C2V read time constant 0.35 us or less.
     - ``c2v_settle`` (error_pct on the tick table, every corner); the crossings run once by hand
       (doc/notes).
   * - 2
     - In reset the C2V drives the 5.3 pF mass node at unity feedback, which needs 8 to 24 uA in
       the second stage for 55 deg.
     - blocker
     - Reset phase margin is a block target, extra compensation switched in during reset, C2V
       budget 16 uA.
     - ``c2v_ac`` prints pm_read_deg and pm_reset_deg; pm_deg is the worse.
   * - 3
     - With a high loop gain the ringing is above 5 % for few cycles, so 10 % agreement of the
       whole-record shrink is out of reach.
     - major
     - The decay ratio is taken per ring cycle while the ringing is above 5 % of its start, and
       the model takes the damping time per phase from the block benches.
     - ``channel`` prints decay_per_cycle. The model and agreement_pct are not built yet and are
       on the pending list.
   * - 4
     - Idle axes were parked at VB during reads, so each axis was damped in 3 of 6 phases.
     - major
     - Each axis is damped in every phase but its own read. Autozero and CMFB refresh moved out of
       the read windows. kd lowered to 8.
     - ``channel`` prints damp_time_x_us, damp_time_y_us and damp_time_z_us, and y_pickup_mg (the
       change of the y read while x rings, less what y's own displacement gives).
   * - 5
     - At the start of the damp phase plate 2 went from ground to VB - Vctrl through the gain
       stage, about 0.6 pC at 1 uA.
     - minor
     - Plates go to VB at tick 1 of the reset phase and to the gain stage at tick 3.
     - ``channel`` prints xp2_d0_v to xp2_d3_v, the plate-2 voltage at the ends of those ticks.
   * - 6
     - Enabled after two periods, y and z could apply a Vctrl from a sample taken before the bias
       settled.
     - major
     - Every plate sits at VB for four periods after reset or power-down release (y's one and z's
       two more, so that each axis's first two samples see the others' plates held alike), the first
       period has no reads, and the stages stay forced through it.
     - ``wake`` (the channel from power-down release, make wake) prints the first applied Vctrl of
       each axis; ``startup`` checks bias currents, vm and vmq. On 2026-12-20 wake gave first
       Vctrl values within 2.2 mV for every axis at tt, ss_cold and ff_hot (signoff sim, schematic).
   * - 7
     - A 2.16 MHz clock with real edges puts about 2000 to 2700 time points in a period, so the
       100-period run would take 24 to 31 minutes.
     - major
     - The clock runs inside the co-simulated sequencer, so only switch edges reach the analog
       time axis.
     - ``channel`` prints points_per_period; CI time is recorded with each landing.
   * - 8
     - gm1 of 40 uS and 250 fF samples give 306 to 339 ug/rtHz against 300.
     - minor (stretch row)
     - gm1 55 uS or more, sampling capacitors 500 fF or more, noise split written out.
     - ``noise`` at 85 C.
   * - 9
     - The block budgets added to 39.5 uA once the C2V was corrected, so the 30 uA stretch is
       not met by the plan.
     - minor
     - Budgets restated at 34 uA; the stretch is tied to a passive derivative and a 14 uA C2V.
     - ``channel`` prints bias_ua, c2v_ua, gain_ua, sw_ua and logic_ua.
