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

Review of the schematic channel
-------------------------------

Once the first channel met its rows on the schematic, it was reviewed again against cases that its
testbenches never ran, and a second reading of the plan added four more. Three changes of the
design that followed (an output limit in the gain stage, kd lowered from 8 to 4, and then the
derivative's memory referred to fixed potentials with a diode output limit) were each worked
through by a reviewer who had only the specification and the changed plan. For the last change the
reviewer found the charge conservation of the merged memory, its zero at DC, the lag of its pole,
the switch charge and the leakage of the floating node sound, and raised rows 25 to 32.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - An 8 g step on z decayed at 0.85 a ring cycle (0.5 at 1 g) and a 16 g step grew by 1.06 a
       cycle until the mass pulled in. The gain-stage outputs reached the rails and dragged the
       other axes.
     - blocker
     - The cause is the derivative's memory, which is coupled to the gain stage's summing node
       and is stored wrongly whenever the stage saturates at R.t11 or before its autozero. kd is
       now 4. An output limit was tried first and made it worse. The memory is now the charge of a
       hold on vm merged with the stage's input capacitor and split only during the autozero, so
       a clipped stage no longer reaches it, and the stage has a diode output limit (rows 25 to
       32).
     - ``range`` (8 g step on y) and ``overload`` (16 g step on x with a 24 g, 100 us shock on z),
       every corner; open rows in signoff/pending.
   * - 11
     - The C2V, gain-stage and noise testbenches fed an ideal 0.5 uA, where the bias block gives
       0.36 uA at ss_cold and 0.69 uA at ff_hot, and the C2V missed its gm1, GBW and read time
       constant targets at ss_cold.
     - major
     - Every block testbench takes its current from the bias cell. The C2V's input pair was
       widened and its Miller capacitor cut. The gain-stage testbenches were moved last
       (note "Gain-stage testbenches on an ideal current").
     - ``c2v_ac`` prints gm1, GBW, the read time constant and both margins; ``gain_ac`` and
       ``kd_tran`` print the stage's bias current, and kd, the margins, the trim range and the
       overload rows are judged on it at every corner.
   * - 12
     - c2v_settle read the signal one tick after the derivative's hold opens, against a later
       point of the same run that drifts at ff_hot.
     - major
     - Read 5 ns before R.t11 against the ideal charge over Cfb, with a 0 g run for the shift that
       VB's dip puts on vmq, both signs of 8 g and a 16 g read.
     - ``c2v_settle`` at every corner.
   * - 13
     - The trim gates precharged to vdd - Vth and conducted during autozero at ff_hot, and no
       testbench used any code but 10000.
     - major
     - Gates precharged from VB through lvt nfets, sign element built from copies of the
       magnitude bits.
     - ``trim`` (five codes, every corner): range of 15 mV or more each way, monotonic.
   * - 14
     - Held Vctrl jumped by 7 to 11 mV when another axis took its plates, S moved by up to 3 mV
       from read to read at rest, and the step runs showed 12 to 18 mV steps of Vctrl.
     - major
     - Simulator settings: gmin leaked from the held summing nodes, and S jitters by reltol x
       0.6 V. Every channel deck sets gmin = 1e-15, and the rest, hold and wake runs use reltol
       1e-4. What remains is a change of 4 to 10 mV in the one period where the last axis takes
       its plates.
     - ``hold`` at four mismatch samples (largest change from period to period, drift over the
       held phases).
   * - 15
     - The noise estimate left out the vmq filter resistor and referred the sampling kT/C straight
       to the C2V output.
     - minor (stretch row)
     - Every source of the read path is in, which raises the estimate (signoff/pending).
     - ``noise`` at 85 C.
   * - 16
     - kd fell to 6.04 at ff, 1.62 V, 85 C, because the autozero switches leaked across Cf.
     - major
     - Autozero switches of L 1, a longer cascode-bias diode.
     - ``kd_tran`` row of kd within 10 % of its design value at every corner.
   * - 17
     - make mc ran five simulations, compared none with a limit and always exited 0.
     - minor
     - The sweep has its own rows (benches/mc.toml) that hold every sample to the channel's
       limits, and make mc fails when one is missed.
     - ``make mc SEED=7``.
   * - 18
     - The start-up figure passed when the reference never started, since its final value came
       from the same run.
     - major
     - Bands from a separate operating point in the conducting state, with rows on the output
       currents and on vm and vmq.
     - ``startup`` rows, and the planted fault tests/faults/bias_startup_dead.patch.
   * - 19
     - Autozero could cancel a trim injected during autozero, and no testbench changed the code.
     - major
     - The trim charge moves only after autozero ends (see 13).
     - ``trim``: the codes span about 40 mV, which a trim stored with the offset could not.
   * - 20
     - Gain-stage phase margin was measured with the plates in the autozero phase, where they are
       absent.
     - minor
     - Already handled: gain_ac ran autozero without the plates. Amplify with the plates was added.
     - ``gain_ac`` prints each configuration.
   * - 21
     - The stability of the Vm buffer and of the gain stage's common-mode loop was never shown.
     - major
     - Both measured, each at 55 deg.
     - ``vm_ac`` (with and without the read axis's plates), ``gain_ac`` pm_cm_deg (every phase).
   * - 22
     - An output limit of about 0.25 V sits above the stage's linear range at low supply and hot,
       and no figure catches a limit that is wrong or slow (review of the limit).
     - major
     - The limit is not in the design. Its own testbench stays, with rows on the common mode and
       on recovery.
     - ``gain_overload``.
   * - 23
     - At kd = 4 the stage still saturates at ss_cold near 6 to 7 g of ringing, saturation at R.t4
       also corrupts the memory, and shocks beyond the range recover slowly (review of kd = 4).
     - major
     - Accepted for the 8 g range, which the range testbench holds at every corner (shrink 8.9
       to 23.7 in 60 periods, 0.64 to 0.73 a ring cycle). The memory referred to fixed
       potentials (rows 25 to 32) is the fix beyond it.
     - ``range`` and ``overload`` at every corner.
   * - 24
     - With the plan's noise the model's settling time reads the length of its run (review of
       kd = 4).
     - major
     - Left to the loop model, which must measure settling on a noise-free run.
     - The model testbench, not built yet.
   * - 25
     - Joining the hold to the clamped sample node at R.t3, as the plates leave vm, dumps the
       hold's charge onto vm, and the plates freeze the glitch (review of the merged memory).
     - major
     - No change. The hold's bottom plate is on vm, so emptying it into the clamped node moves
       no net charge onto vm. The clamp's dump of X at R.t2 is as in the first design and settles
       while the plates still sit on vm.
     - ``hold`` (rest figures over four mismatch samples) and ``offset`` (40 seeds).
   * - 26
     - A limit of VB + 0.3 V cannot be reached at 1.62 V, so the upper output rails first and the
       common mode falls (review of the merged memory).
     - major
     - The limit acts on the difference of the outputs, so the lower output stops about |Vt| below
       the upper one wherever that sits. Wide diodes (W 5) hold the common mode within 25 mV at
       ss_cold.
     - ``gain_overload`` cm_peak_mv and ``overload`` cm_error_mv at every corner.
   * - 27
     - Force held only the gain-stage input, so the memory could start up to 0.6 V off after
       power-down (review of the merged memory).
     - major
     - The sequencer closes merge with clamp and conn in the forced state, so the sample node, the
       hold and the gain-stage input all sit on vm at release, and the reads of the held-off
       periods fill the memory before any plate takes its gain stage.
     - ``wake`` (first Vctrl of each axis after power-down release).
   * - 28
     - The split leaves kT/C on the 0.5 pF input capacitor, which the noise estimate left out
       (review of the merged memory).
     - minor (stretch row)
     - The noise testbench adds the clamp, hold and split samplings.
     - ``noise`` at 85 C.
   * - 29
     - The model needs a and b at each corner, Cf near 21 fF gives kd 4, and an 8 g step asks for
       0.32 V of Vctrl (review of the merged memory).
     - minor
     - Cf set in kd_tran (about 17 fF), which also prints the carry into the next period. The
       limit clips the first cycles of an 8 g step. The loop model is not built yet.
     - ``kd_tran`` and ``range`` at every corner.
   * - 30
     - After a clipped period the autozero has one tick before the split, and a residual on the
       summing node becomes a memory error (review of the merged memory).
     - minor
     - Found at ss_cold (2.4 mV left at the split after an output near ground). Each autozero
       switch has an nfet half.
     - ``gain_overload`` recovery_mv at every corner.
   * - 31
     - From R.t2 to R.t4 the C2V drives Cs straight into the clamp, a heavier load than in the
       read (review of the merged memory).
     - minor
     - No change for the clamp ticks. A c2v_ac run with the 1.2 pF Cs into the clamp (scratch
       copy, signoff sim, schematic, 2026-12-21) gave read margins of 77.5, 80.9 and 77.3 deg at
       tt, ss_cold and ff_hot. The read load itself grew to 0.75 pF with CH of 2 pF, and c2v_ac
       and c2v_settle carry it.
     - Run once outside CI; ``c2v_ac`` and ``c2v_settle`` as before.
   * - 32
     - samp and merge as regular nfets have almost no overdrive 0.25 V above vm at ss_cold (review
       of the merged memory).
     - minor
     - Found at ss_cold (the hold 6.7 mV short of the sample node at R.t11 for S = +0.5 V). samp
       and merge are lvt nfets.
     - ``gain_overload`` recovery_mv at every corner.
   * - 33
     - The held common mode of the other axes moves by 50 mV or more after a nearly full-range
       read under overload (found in the overload runs at ff_hot and at the corner crossings).
     - major
     - Open. The C2V's reset pulls the mass toward its output at D.t0, every plate on a gain
       stage carries the kick, and the CMFB refresh on the same ticks stores it
       (doc/notes/gain-limit-level.md). A later refresh or a bounded C2V output is next, after a
       fresh review of the changed plan.
     - ``overload`` cm_error_mv at every corner; a scratch run at ff_hot that saves the mass.
   * - 34
     - The output limit's level follows the diodes' threshold (0.17 to 0.39 V over the
       crossings), so z's shrink after the shock is missed where it is low and the gain stage's
       overload common mode where it is high.
     - major
     - Open. A level set by a reference near 0.3 V is next, after a fresh review.
     - ``overload`` and ``gain_overload`` at the ten crossings (doc/crossings.rst).

Review of the netlists before the drawing
-----------------------------------------

Before the C2V core was drawn, the landed netlists, testbenches and notes were reviewed again with
three scratch decks at ff_hot. The findings below were worked on in one change. The CMFB refresh
move changes the tick table, so a reviewer who had only the specification and the changed plan
worked cases through it first. That reviewer found the settling of the kick before the refresh
opens, the refresh after each of the three reads, the just-read axis's amplify and plate return
under the refresh, and start-up and power-down release sound, and raised rows 36 to 38. The
refresh first ran from D.t3 to D.t8, as reviewed. Channel runs then showed that the C2V takes most
of the reset phase to bring the mass back at tt and ss_cold, and the refresh now ends at D.t11.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 35
     - The CMFB refresh ran from D.t0 to D.t2, while the C2V's reset and the return of plate 2
       kicked the mass by 120 to 180 mV, so every held stage stored a common mode set by another
       axis's read (up to 84 mV in the overload at ff_hot).
     - major
     - Refresh from D.t3 to D.t11 (rtl/sequencer.sv, doc/notes/gain-cmfb-refresh-ticks.md). With
       D.t3 to D.t8 the overload's held common mode fell from 84.1 to 16.1 mV at ff_hot but rose
       from 11 to 34 mV at tt and to 136 mV at ss, 1.98 V, -40 C, where the mass was still 140 to
       500 mV off at D.t8.
     - ``overload`` and ``range`` cm_error_mv at every corner; the crossings in doc/crossings.rst.
   * - 36
     - The refresh capacitors' bottom plates are switched by minimum nfets, with little drive if
       cmc sits near 0.9 V (review of the refresh move, estimated).
     - minor
     - No change. A scratch copy of kd_tran that saves the refresh capacitors showed cmc at 0.42 V
       (ss_cold) and 0.97 V (ff_hot), and the share complete within one tick (1.2 to 0.09 mV at
       ss_cold, 12.9 to 0.01 mV at ff_hot).
     - Run once outside CI (signoff sim, schematic, 2026-12-21).
   * - 37
     - The later refresh adds a switching instant to each reset phase, 60 to 135 time points a
       period (review of the refresh move, estimated).
     - minor
     - Accepted. The channel testbenches print points_per_period.
     - ``channel``, ``range`` and ``overload`` points_per_period.
   * - 38
     - One ref line swaps the refresh capacitors between their charge and share switches on one
       edge, against the rule that every break comes one tick before its make (review of the
       refresh move).
     - minor
     - Accepted as a named exception. The overlap moves about 0.05 fC onto cmc (estimated).
     - None beyond the channel's cm_error_mv.
   * - 39
     - The reset compensation's switch is one standard nfet, which nearly opens with the output at
       the top of its reset excursion (0.77 V) at ss_cold.
     - major
     - Open. A low-threshold switch that stays on made the channel lose its reset at ss_cold, since
       the 9.8 pF then has to be slewed by the first stage (doc/notes/c2v-channel-reset-recovery.md),
       so the standard switch is kept and the margin at the top of the excursion is missed (30.4
       deg at ss_cold on the extracted core). A standard switch of W 2 met the row at every corner
       (63.3 deg at ss_cold, extracted) and lost the reset at ss_cold in a 14-period channel run in
       the same way. A reset that does not leave 0.6 pC for the C2V to take back at D.t1 is the
       next step.
     - ``c2v_ac`` pm_reset_high_deg, inside pm_deg, every corner; pending.
   * - 40
     - c2v_ac and c2v_settle held the y and z plates on an ideal VB, and c2v_settle never read
       after a reset that follows a read.
     - major
     - Both testbenches hold the plates on real gain stages through excitation blocks, and
       c2v_settle reads x again after its reset phase on the tick table
       (doc/notes/c2v-held-plates.md). On the schematic core the read after the reset missed 0.2 %
       at tt and ss_cold (0.226 and 0.267 %). On the extracted core every read missed by 0.8 to
       1.3 % against the capacitance of an unpowered copy of the core, which reads 0.5 to 1.1 % more
       than the powered core settles to. A later sample of the same run then served as the final
       value, which the project does not allow and which hid part of the error. The final value now
       comes from a separate small-signal analysis of the powered circuit at the end of a read (the
       settled capacitance, 531.4 fF at tt). Against it the old bias block missed by 0.54 % at tt
       and 0.36 % at ff_hot: each read and reset left vmq tens of microvolts off, relaxing through
       its 650 kOhm and 6 pF filter into the next read. With the divider at a quarter of its
       resistance behind four times the capacitance the row is met at every corner (0.164 / 0.121
       / 0.121 %, doc/notes/c2v-settle-final.md).
     - ``c2v_ac``, ``c2v_settle`` at every corner.
   * - 41
     - The C2V was written in single devices of other model bins than its W 1 diode, its reset
       capacitor was one 70 um plate, and 0.8 uA folded at ff_hot.
     - major
     - Unit nfet (W 0.5, L 8) and pfet (W 3.5, L 1) arrays, the pair in eight fingers a side in a
       common centroid with dummies, the reset capacitor as eight 24.65 um units. 2.06 to 3.92 uA
       folds over the corners (doc/notes/c2v-drawn-units.md). The core is drawn from this netlist.
     - ``c2v_ac``, ``c2v_settle`` and ``noise``; signoff/c2v_core.toml (DRC, LVS, extracted row).
   * - 42
     - Read noise of 2236 ug/rtHz at tt, 85 C, mostly the bias reference through the held gain
       stages, which reaches the force on the mass.
     - major (stretch row)
     - L 8 folding sinks (2236 to 2161 ug/rtHz) and the gain stages' copies of the reference behind
       10 MOhm and 5 pF, precharged at start-up (2161 to 1491 on the schematic core,
       doc/notes/bias-gain-filter.md). The held stages' own tail mirrors are now the largest term.
     - ``noise`` at 85 C, stretch row.
   * - 43
     - gain_overload's recovery_mv judged period 10, where a memory error is attenuated by about
       0.04.
     - major
     - It judges the memory left for period 8 against a run with the summing node held
       (doc/notes/gain-bench-stand-ins.md). It now misses at ss_cold (12.4 mV), through the plates'
       kick on vm at R.t1, which the channel has too.
     - ``gain_overload`` at every corner; pending.
   * - 44
     - gain_overload had no mass, no C2V and no reset phases, and kd_tran, trim and gain_overload
       took vm from an ideal source through 1 kOhm and switched the plates with wider gates.
     - minor
     - The three testbenches take vm from the bias cell's buffer and drive the plates through the
       excitation block onto a mass node with a copy of the C2V's reset switch. The reset kick is
       still left out, and the row's text says so.
     - ``kd_tran``, ``trim``, ``gain_overload``.
   * - 45
     - The hold drift ran at tt only, so leakage at 85 C was never judged.
     - minor
     - A row on the drift at ff_hot without mismatch, 1.36 mV against 3 mV.
     - ``hold`` at ff_hot.
   * - 46
     - The design table gave the merge's close at D.t0, where the sequencer closes it at D.t1, and
       kd_tran's settle_us read 1.5 ns at every corner, because it measured the stage's outputs
       over a two-tick window.
     - minor
     - Documents follow the sequencer. settle_us now takes the plates from D.t3 to their first
       entry into a 2 % band, 3.6 to 3.8 us.
     - ``kd_tran`` settle_us (printed).

Review of the benches and configurations after the drawing
----------------------------------------------------------

A review of the landed testbenches and configurations after the core was drawn raised four more
points.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 47
     - The tick table is written in three places: rtl/sequencer.sv, tools/block_controls.py for
       the block testbenches, and the PWL sources of c2v_settle. The refresh move had to be carried
       into each by hand.
     - major
     - Open. The sequencer's own testbench around a reference model of the tick table is not built
       yet; one table that writes the stand-ins and is checked against the RTL belongs with it.
     - None yet; listed with the sequencer's bench on the pending list.
   * - 48
     - c2v_ac sets starting guesses on internal nets of the core, which an extracted netlist
       might name otherwise.
     - minor
     - Accepted. The extracted core keeps the drawn net names (stage1, mirror, fold_mass and the
       rest are labelled in the layout), and the guesses only start Newton: the testbench gives no
       figure when the loop's inputs end more than 20 mV apart (op_error_mv).
     - ``c2v_ac`` op_error_mv.
   * - 49
     - signoff/c2v_core.toml names the schematics of the testbench's other blocks a second time,
       beside signoff/woodamp.toml's library.
     - minor
     - Open. Both lists name the same files today.
     - None.
   * - 50
     - The build writes doc/c2v_core_layout.png, a committed file.
     - minor
     - Accepted: it is a generated picture committed with its generator (layout/c2v_core.py), and
       a fresh clone's ``make layout`` leaves it unchanged (2026-12-21).
     - ``make layout``.
