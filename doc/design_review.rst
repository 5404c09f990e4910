Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan, and each fault below was shown with a concrete failing case. A second reading of the plan
against the specification added the cases C1 to C3. After the first landing, its figures and
a second review of the comparison gave R9 to R18, and a third review, of a draft third cut and
of the landed design's runs, gave R19 to R31. R25 and R28 to R31 are not worked on yet, and
their rows say so. The table keeps the failing case, its
severity, the fix and the test or run that covers it. Where that run is not built or not run
yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Unbiased follower detectors hold a log-average over their window, not the peak, so the
       lock moved from -8% to +9% with the tone's phase. RC shaping made the two compared
       waveforms differ in crest factor.
     - serious
     - No shaping. The replica is driven by the limited square. Closed-loop detectors hold
       true peaks of plateaus and cusps and track at least one tone period.
     - master bench, tone delayed in eight 0.5 us steps (design notes). At tt the lock moves
       from -1.96% to +10.24% with the 4.5 us track, so the case is still open and listed as
       pending.
   * - R2
     - The replica's DC gain is about 100, and a one-stage limiter fed it enough DC to rail its
       outputs, so the code ran to 111111.
     - serious
     - Two-stage limiter whose second stage switches fully. Offsets budgeted at times 100.
     - master bench at every corner, printing ``replica_dc_mv`` (4.9 mV at tt, 8.2 mV at
       slow_cold, 2.4 mV at fast_hot). The passive crossings are not run yet.
   * - R3
     - Follower gain near 0.46 made 1.5 mV of comparator offset 3.3% of gm/C, and the budget
       missed several terms.
     - serious
     - Closed-loop unity-gain detectors, about 100 mV a side, 50 um2 or more per matched
       device, a 3-sigma budget.
     - 40-sample master run at a fixed code, not built yet (pending), then the 40-sample
       ``centre_error_mismatch`` row of the centre bench, which CI runs
   * - R4
     - One burst corner took 20 to 80 minutes with the logic as kit-cell transistors.
     - serious
     - Separate calib and burst benches, the -50 dBm case on the model, the logic under
       d_cosim.
     - bench times and the whole ``signoff run`` wall time recorded in the README
   * - R5
     - The gm range at code 63 fell short of +35% because gm/I drops with the inversion
       coefficient.
     - moderate
     - A base of 52 units and an inversion coefficient under 0.02 at code 63 at slow_cold.
     - dac bench at every corner (``range_low_pct``, ``range_high_pct``, ``max_step_pct``)
   * - R6
     - A strobe at tick 19 let a fast or edge-aligned clk_sar restart a step before its
       decision.
     - moderate
     - Strobe at tick 17, decide at tick 18, accept the next edge from tick 18.
     - Icarus cases ``sar_phase_*``, ``sar_edge_aligned``, ``sar_fast_1pct_*``,
       ``sar_slow_1pct_*``
   * - R7
     - code_load during a search made all six decisions agree and left a railed code.
     - moderate
     - code_load at any step loads code_in, ends the search, raises cal_done and powers the
       master down.
     - Icarus cases ``load_across_reset``, ``load_toggled_at_step_3``,
       ``load_pulsed_one_tick``, ``load_after_done``
   * - R8
     - About 25 flops at 2 MHz draw about 1.7 uA after calibration.
     - moderate
     - The logic's clock is gated after cal_done with the kit's clock-gate cell.
     - Icarus case ``gate_after_done``, and ``listen_ua`` in the calib bench
   * - C1
     - A StrongARM with two input pairs adds currents, not voltages. When the tone phase
       splits the replica's peaks (one at the common mode, one 200 mV above), the sums agree
       but the comparison is off by about 25% of gm/C.
     - serious
     - After tracking, the detectors are turned off and each pair's two hold capacitors are
       shorted together. One single-pair StrongARM compares the two averages.
     - master bench over eight tone delays (design notes). The centre bench at the worst tone
       delay was run once on the second cut with the 4 us track (+11.43% at fast_hot) and is
       pending.
   * - C2
     - A restored code pulsed in on code_load during a search was lost when code_load fell, and
       the DAC went back to the unfinished trial code with cal_done high.
     - moderate
     - Already in the logic: code_in is sampled with code_load into the code register, which
       keeps it until reset, and the gated clock is reopened for the load.
     - Icarus cases ``load_stored_code_kept_after_release``, ``load_released_with_pins``,
       ``load_pulsed_one_tick``
   * - C3
     - The CMFB row was measured only in the biquad's loading. The replica puts five cells on
       C_r, with about ten times the common-mode gain-bandwidth.
     - serious
     - The ota bench measures the CMFB loop in both loadings, with every replica loop broken
       together, and reports the lower margin.
     - ota bench (``cm_phase_margin_deg``, with ``cm_pm_biquad_deg`` and
       ``cm_pm_replica_deg``). The replica loading is the lower at every corner: 58.1 degrees
       at tt, 61.6 at slow_cold, 55.6 at fast_hot, against 78.9, 80.6 and 77.3 in the biquad.
   * - R9
     - The held difference moved 0.29 mV a code against about 2.6 mV rms of comparator
       offset, and the 40-sample centre row reached 28.8%.
     - serious
     - Offset storage in step 0 behind a two-stage static preamplifier, storage between its
       stages.
     - master bench, slope at the comparator 11.7 mV a code at tt (4.4 to 34.5 over the
       corners), decisions agreeing with the sign of the comparator input in every step. The
       40-sample master run at tt gave a lock sigma of 3.77% (design notes). The 40-sample
       centre row is run by CI.
   * - R10
     - The square's plateaus followed rhigh, so the lock moved 11% to 19% at the fast corners.
     - serious
     - The limiter ends in inverters between vss and vdd, and one balanced divider sets both
       the replica's drive and the comparison level.
     - master bench at the three corners and five crossings (design notes). Two crossings
       read -6.15% and -5.89% against plus or minus 5%, because of the detector's
       cusp-against-plateau difference, not the swing.
   * - R11
     - The first decisions came before the replica had re-centred after power-up.
     - serious
     - The logic settles the master for one whole clk_sar period before step 0.
     - Icarus cases ``search_*`` (at least 27 ticks of detector reset from release), the
       master bench from power-up, and the centre bench at every corner. The first step
       after step 0 still reads about one code high at tt (open).
   * - R12
     - A larger coupling ratio makes the lock depend on the tone's phase.
     - serious
     - The ratio stays near 0.6 (150 fF), and the replica keeps its coupling load in step 0.
     - master bench over eight tone delays at tt: the lock still moves from -1.96% to
       +10.24% with the 4.5 us track, at the delay whose release falls 0.2 us after a square
       edge. Open, and listed as pending.
   * - R13
     - A larger replica swing raises its DC gain past 100 and its output past the cascodes.
     - serious
     - The replica keeps about 90 mV a side with 11.7 mV of drive.
     - master bench, ``replica_dc_mv``, 6 mV or less at every corner and crossing
   * - R14
     - Without offset storage the detectors and comparator give 1.8% to 2.2% sigma.
     - serious
     - Offset storage, ratio-setting divider legs of about 290 um2 each.
     - master bench split by device group (12 samples a group, design notes): detectors and
       comparator 0.66%, replica 1.00%, divider 2.15%, slave and DAC 0.82%, and the rest of
       the master 4.83% (9 samples). The 40-sample centre row is run by CI.
   * - R15
     - The burst bench and the whole CI run did not fit their time.
     - serious
     - Largest steps given to every transient, the burst split into a calibrating run and a
       detection run from the loaded code, the burst listed first. The calibrating runs of the
       centre and burst benches hold only the bias, DAC, master and logic, and the logic's
       clock input has no buffer.
     - bench times and the whole run's wall time in the README
   * - R16
     - The slicer toggled every 4 us after cal_done without RF.
     - serious
     - The envelope detector's dummy gate gets the 0.5 pF of the RF side. A preamp with 1 pF
       loads drives the StrongARM, with the threshold sink on one output and an off copy on
       the other.
     - ``idle_edges`` row on the calib bench (25 us after cal_done) at every corner, and
       ``idle_edges`` printed by the burst bench's detection run
   * - R17
     - The master bench extrapolated the lock from a fixed code and read the held
       difference.
     - moderate
     - The bench takes the comparator's own decisions at eight codes around the slave's ideal
       code at each corner.
     - master bench (``lock_error_pct``, ``decisions_agree``)
   * - R18
     - The lock moved from +0.71% to +17.9% with the simulator's largest step and reltol.
     - serious
     - 2 pF on the divider taps so the detectors see plateaus, not edges.
     - master bench at tt with 5 ns and 2.5 ns largest steps: -2.9055% and -2.9181%
   * - R19
     - A gain stage at the replica's output carries the replica's differential DC, which step 0
       cannot see, and 32 mV of it keeps only 0.81 of the stage's gain (+24% of lock error).
     - serious
     - The draft's gain stages were dropped with its ladder. The replica's output DC is to stay
       under 30 mV in the worst of 40 samples (R20).
     - 40-sample master run printing ``replica_dc_mv``. Not run on the third cut (pending).
   * - R20
     - The replica's offset-driven output DC moves at each code step and decays through the
       track, where it reads as swing (second cut: worst 137.5 mV in 40 samples).
     - serious
     - Output DC under 30 mV in the worst of 40 samples. A DC servo on the replica's inputs
       reached 20.6 mV worst (sigma 7.3 mV) in a scratch deck but still moved 3.6 mV within
       step 1's track, so it was not taken (design notes).
     - 40-sample master run, not run on the third cut (pending)
   * - R21
     - A passive ladder with its poles below the tone makes the replica's drive vary as
       (RC)^-3 over the kit's spread.
     - serious
     - The ladder was dropped. The square's swing stays set by the ratio of the divider's legs.
     - master bench at the corners and crossings (second cut's table in the design notes)
   * - R22
     - A series-R, shunt-C ladder passes the limiter's duty-cycle DC, and slow logic edges
       leave both squares low after each edge.
     - serious
     - The ladder was dropped. Logic levels with edges of a few ns, both phases within 1 ns.
       A latched square (0.5 to 0.9 ns edges, 0.17 ns skew, duty within 0.05%) was built on a
       scratch copy and not taken, because it moved the lock by 14.7 codes and the divider
       has not been centred again (design notes).
     - limiter deck in the design notes, and the master bench on the extracted master
       (pending)
   * - R23
     - With no offset, a 16-code step down reads up to +1.7% with a 5 us track.
     - moderate
     - The detectors are reset for seven ticks (3.5 us) and track for nine (4.5 us). The
       redundant decision is not built.
     - Icarus cases ``search_*`` (nine tracking ticks at least), master bench from power-up at
       eight tone delays (design notes)
   * - R24
     - The detectors' hold error depends on the input's shape, dwell and release phase, so the
       lock moved from -2.91% to +10.50% with the tone delay at tt.
     - serious
     - Detectors that hold a plateau and a cusp alike within 0.3% of the swing. Nine attempts
       (D1 to D9) reach 0.90%, 0.55% and 3.40% at best against the second cut's 3.66%, 3.31%
       and 4.72%, and none is taken yet. A single detector does not show the master's +10%
       phase, which follows the release's phase relative to the square's edges.
     - ``detector_shape`` row (pending) and the master bench over eight tone delays
   * - R25
     - At -42 dBm the preamp limits at about plus or minus 209 mV, twenty times the OTA's
       linear range, so the biquad's cells switch and 125 kHz and 500 kHz sit only 9.8 and
       11.8 dB below 250 kHz in transient at tt.
     - serious
     - Every OTA of the biquad inside its linear range at the largest envelope, then the
       slicer's threshold set from the linear output. Not built yet.
     - a transient band-pass bench at the -42 dBm envelope at each corner, not built yet
   * - R26
     - Centre and rejection come from AC at the calibrated code, and the channel calibrates at
       one tone delay only, while the master moves by over 10% with the delay.
     - serious
     - The centre bench is to calibrate at the master's worst delay at each corner.
     - centre bench, at 0.3 us in CI. At the worst delay it was run once on the second cut
       with the 4 us track (+11.43% at fast_hot) and not with the 4.5 us track (pending).
   * - R27
     - The model master's offset is the transistor search's own decision point less the
       slave's ideal code, so the model's code equals the transistors' by construction.
     - serious
     - Model comparison from block-run swings, hold errors and stored offset, against the
       receiver's centre at the transistors' code.
     - model_agreement, pending at fast_hot (4.04%), and the printed master_offset rows
   * - R28
     - The centre and burst benches calibrate with the tuning blocks alone, which gave code 30
       at slow_cold where the whole channel gave 29.
     - moderate
     - Give that run the whole channel's loads on the shared lines, or take its code. Not
       changed yet.
     - With the 4.5 us track both found codes 30, 31 and 37 at tt, slow_cold and fast_hot
       (scratch runs, design notes), but no bench fails on a difference yet.
   * - R29
     - max_step_pct takes the absolute value, so a falling step passes, and the DAC bench
       drives an unloaded biquad.
     - moderate
     - Signed steps with a monotonicity figure, the biquad loaded as in the channel. Not
       built yet.
     - dac bench, not changed yet
   * - R30
     - The drawn master is placed and routed by a netlist-driven router with a cell-builder
       library, which needed equalising stubs.
     - serious
     - One short script that places the master's devices by name as mirrored groups and
       draws each wire. Not built yet.
     - DRC, LVS and the extracted master bench, on the present drawing until then
   * - R31
     - The slicer's idle threshold follows rhigh while the band-pass level does not, and
       idle_edges runs without noise.
     - moderate
     - The threshold set from the linear filter's output and its noise, and a listening run
       with seeded noise. Not built yet.
     - idle_edges (noiseless) and the model's noise estimate; the seeded run is not built
