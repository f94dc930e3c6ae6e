Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan,
and again in a second reading of the plan. Each finding below is kept with its failing case, its
severity, the fix that is built into the circuit or the benches, and the bench or run that covers
it. Findings 15 to 19 come from the second reading; finding 20 was found while sizing the node
load on transistors. Findings 21 to 27 come from a reading and runs of the first cut of the whole
circuit; 28 and 29 were found while mending them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - dac7 made of sinking npn units and gm_bias also sinking: two sinks on one node, vtune at
       zero, no Gm at any corner.
     - blocker
     - Every control current is sourced from vcc into the collector side of its gm_bias input
       (dac7 sources from PMOS units, vi_conv sources ictl_m).
     - dac bench (dac7 loaded by the slave's gm_bias, ictl_s at codes 0, 56 and 127)
   * - 2
     - Undegenerated npn DAC units at 10% Is sigma give a 0.56 LSB step sigma at an MSB
       transition, so monotonicity fails in nearly every sample.
     - blocker
     - rppd degeneration of at least 2.5 VT at 85 C on every unit, every weight from repeated
       unit instances, the standing ref_hi current in the supply budget.
     - dac_monotonic, 10 samples at each corner, smallest step at each MSB transition printed
   * - 3
     - IIP3 near the limit and dependent on the tone level.
     - major
     - Tone level fixed at -30 dBVrms a tone, diodes ratioed with their transistors, input
       attenuated by 2 with the input Gm doubled (two input cells).
     - iip3 at every corner, gating at -30 dBVrms and printing -35 and -25 dBVrms and both IM3
       products
   * - 4
     - Emitter resistance compresses Gm by 4 to 5% at code 126 at slow_cold, so the error after
       trim does not close at the 40 MHz code.
     - major
     - Pairs of Nx 2 and 8 (half the current an emitter), the master at the slave's density at
       code 56, vint averaged over eight reference periods.
     - trim at slow_cold: err40_pct and linearity_pct
   * - 5
     - CI time counted corners but not samples.
     - major
     - The lock stops once settled, the dac bench sweeps all codes in one run, the fault sits on
       the short dac bench, and a ledger of runs and minutes is kept.
     - doc/cpu.rst against the wall time of the CI run
   * - 6
     - npn self-heating stalls ngspice at zero current and at -20 C.
     - major
     - selft=0 on every npn13G2 instance, with the reason in each file.
     - startup, lock and whole complete at slow_cold
   * - 7
     - The Gilbert stack has no headroom at slow_cold with the signal port at vcm.
     - major
     - Emitter followers shift the signal port down one Vbe, the LO is referred to vcm, the quad
       is cascoded.
     - lock bench at slow_cold and fast_hot, npn_vce in whole
   * - 8
     - The lock run and the slave run drew two different mismatch samples.
     - minor
     - Every session of one sample reads the netlist of the lock bench (csf_top), the held
       session adds a source on vint and holds the logic lines static, and the logic instance is
       the last in csf_top so that it never moves an analog draw.
     - the runner's 0.1% check on ictl_m, in every lock-first bench
   * - 9
     - Without the slave, a code step had no path into the loop, so code_change could not fail
       for its reason.
     - minor
     - The lock bench runs csf_top with lpf5 and dac7.
     - lock.code_step_pct
   * - 10
     - A single-instance Q1 leaves a code-dependent mismatch after trim.
     - minor
     - Q1 from eight units and the tails from four units a pair.
     - cutoff_error_4_mismatch and cutoff_error_40_mismatch
   * - 11
     - A summed node pulled to ground in power-down forward biases the input pairs' collectors
       while the VGA drives.
     - minor
     - node_load holds every summed node at vcc/2 in power-down.
     - whole starts in power-down with the VGA driving and prints input_pd_ua; npn_vce covers it
   * - 12
     - 100 mV on the master's nodes makes its compression drift with temperature.
     - minor
     - A 20 mV square keeps both master nodes near 25 mV.
     - lock bench prints master_lp_peak_mv
   * - 13
     - A stopped reference drives the loop to one end of its range, and ready cannot see it.
     - minor
     - lock_det's missing-clock check takes ready down within about 1.6 us of a stop, and the
       logic holds the integrator in reset until the clock has been back for two cycles, then
       starts the loop with its reset and acquisition as after a release. The datasheet is to
       state it.
     - ``make lock-relock`` (clock_stop case at tt, outside CI): ready falls 1.58 us after the
       stop, ictl_m within 1% 5.07 us after the clock is back (Tuning loop note)
   * - 14
     - Off tails and off npn under biased cascodes float high.
     - minor
     - Every off state is held (vtune, iin and the cascode bias pulled down in gm_bias, the summed
       nodes at vcc/2), and the headroom ledger has an off-state column.
     - whole.vce_max_v at fast_hot
   * - 15
     - The lock run ended soon after apparent settling, so a slow loop passed settle on an
       unsettled final value and gave a wrong held vint.
     - major
     - The lock record pauses every eight reference periods and ends once two successive
       eight-period averages of ictl_m agree within 0.1%, and fails 44 us after release. That
       average is the final value for the settle row and the held vint.
     - lock.settle_us, and every lock-first bench through the same control section
   * - 16
     - vcm undefined in power-down; a VGA following it to ground puts 1.8 V on the input pairs.
     - major
     - bias_gen holds vcm near vcc/2 in power-down, and the whole bench derives the VGA's common
       mode from the vcm pin.
     - whole (npn_vce, input_pd_ua), startup prints vcm_pd_v
   * - 17
     - No bench entered power-down from operation, where skewed turn-off lifts the summed nodes.
     - major
     - The node loads switch off within nanoseconds and before the tails (their gate is pulled to
       vcc by a wide switch, the tails follow through vtune), and the whole bench ends by raising
       pd at code 126 with a full-scale input still applied.
     - whole.vce_max_v
   * - 18
     - The production tester's trim codes are never rechecked on transistors.
     - major
     - The tester and the model are not built yet. When they are, the trim bench takes the
       tester's code from the model for the unsampled cutoff_error rows and keeps the transistor
       search for the mismatch samples.
     - not built yet, listed in signoff/pending
   * - 19
     - With vcc up before vddd, both outputs of a plain level shifter float high and power-down
       and its complement disagree.
     - major
     - level_shift pulls out low whenever vddd is absent, so pdn (active low) forces power-down,
       and the whole bench ramps vcc before vddd inside the Vce record.
     - whole.vce_max_v, level_shift with vddd at 0 V
   * - 20
     - A common-mode loop that carries the whole 10:1 load current from a fixed-bias pair moves
       the node common mode by 270 mV at code 0 and rings with 100% overshoot there.
     - major
     - node_load takes vtune: its pair tails are gm_bias units, so the pair stays balanced and
       the loop bandwidth follows the cells' at every code. The plan's port list changes by that
       one pin.
     - stability.pm_cmfb_deg at both ends of the control range
   * - 21
     - The whole-macro transient stops with "timestep too small" as the master starts after
       power-down release (4.9 us at tt with the XSPICE tolerance restored), so no lock-first
       row has a figure.
     - blocker
     - Circuit: the summed nodes no longer float or collapse at release (node_load), the
       gm_bias loop is compensated, the DAC and V-I weights are single devices. Simulator: the
       lock and whole records keep ngspice's truncation tolerance for XSPICE runs (trtol 1)
       with reltol 1e-4 and a 5 ns step limit; doc/failures.rst holds the analysis and the runs
       so far.
     - lock and whole complete at tt, slow_cold and fast_hot
   * - 22
     - A lock record cost about 11 minutes of CPU and a sign-off about 7 hours.
     - blocker
     - Records that end once settled, lock sessions without the slave, the DAC and its code
       lines and at trtol 7, one device a MOS or resistor weight in dac7 and vi_conv, held
       operating points without ngspice's transient op, and a held session that stops at its
       first failed operating point.
     - doc/cpu.rst, from the CI log
   * - 23
     - IIP3 at -30 dBVrms a tone sits near a cancellation of the third- and fifth-order terms,
       and IM3 moved 4.9 dB with the time step halved in one run.
     - major
     - The iip3 bench runs a fixed 0.25 ns step with gear and reltol 1e-4, and prints IIP3 and
       the slope of the IM3 product at -40, -35, -30 and -25 dBVrms at every corner, all levels
       in one held session. ``benches/iip3.py --convergence`` runs -30 dBVrms at the step and at
       half of it, outside CI. At slow_cold IIP3 reads -2.36, -0.58 and +2.36 dBVrms at -40, -35
       and -30 dBVrms a tone, at least 7.6 dB above the limit (clean-clone CI run at commit
       f104b25, schematic), and halving the step moved it by 0.1 dB or less at every corner.
     - iip3 at every corner; the convergence run in doc/failures.rst
   * - 24
     - No margin shown for the common-mode loops or for the local loops of gm_bias and bias_gen.
     - major
     - Return-ratio decks for every node_load loop at both ends of the range, ref_driver's loop,
       the gm_bias beta-helper loop and both bias_gen loops. gm_bias was compensated (44 to 78
       degrees or more) and ref_driver's loop got a common-mode capacitor (35 to 39 degrees
       before, 66 to 70 after).
     - stability.pm_cmfb_deg and the printed local margins
   * - 25
     - The tuning loop as a whole had no shown margin.
     - major
     - The lock bench steps the reference up by 2% once locked and prints the step, its
       overshoot and its settling from period averages of ictl_m over 60 periods. A linear
       model of the loop from block decks gives its crossover and margin: 31.6 kHz and 71.8
       degrees at tt, 23.8 kHz and 72.9 degrees at slow_cold, 41.9 kHz and 70.2 degrees at
       fast_hot. The model's step response is monotonic, and its reading of the first 24-period
       record reproduced that record's 4.7 to 8.7% "overshoot" as a tail still rising, so the
       record was lengthened.
     - lock.ref_step_overshoot_pct and lock.ref_step_settle_us at every corner; the tuning loop
       note (benches/loop_model.py, schematic)
   * - 26
     - Headroom defects: gm_bias Q2 saturated, vi_conv's input pair in triode at slow_cold,
       loop_int without power-down.
     - major
     - Q2's cascode bias stands on vtune (0.62 to 0.68 V Vce), a folded-cascode OTA in vi_conv
       (0.18 V of drain margin or more), a pdn input and holds in loop_int.
     - doc/headroom.rst, hand operating points
   * - 27
     - Bench faults: no settle value for a one-sided approach; no noise figure at slow_cold and
       fast_hot.
     - major
     - settle from the last sample outside the band; several points a sweep in the noise
       session.
     - test_lockrun (approach from above), noise at every corner
   * - 28
     - After release the summed nodes were held by nothing until vtune rose, then fell to 0.8
       to 1.1 V as the tails started ahead of the loads, forward-biasing the doublets by up to
       0.9 V; idle common-mode tails sat at 1.5 to 1.76 V.
     - major
     - Standing 0.5 uA pair and node currents, the load gate parked on a diode in power-down,
       and a cascode over each common-mode tail.
     - hand start-up transients of lpf5 and biquad_master; whole.vce_max_v
   * - 29
     - The phase detector's quad reached 2.3 V Vce in the first complete whole run (tt), and its
       followers and lower pair reached 1.7 V while the master's outputs were low after release.
     - major
     - The quad cascode gate comes from a replica of the quad, the quad collectors are tied to
       it while it is low, the follower cascode follows the signal port, a clamp pair takes the
       lower tail, and every stack node is held in power-down.
     - whole.vce_max_v; a sequence bench of phase_det at three corners (1.24 V at most)
   * - 30
     - Off npn13G2 tails float above 1.5 V Vce in three states: the vcc ramp in power-down
       (node_load common-mode tails, 1.74 V at tt and 2.05 V at fast_hot), the gap between
       release and the control current, and a power-down from operation (gm_cell tails, 1.6 to
       1.8 V).
     - major
     - Each node_load taps its power-down divider at 3/8 of vcc (hold) with a two-Vbe clamp, its
       common-mode tails are tied there in power-down, and the gm_cell tails are tied there
       while an idle detector in lpf5 and biquad_master sees no control current. The full-scale
       input then still overdrove the output node, which swung at twice the input cells' level
       and put its signal npn at 1.523 V at tt; the output node is now scaled down by 2 like the
       inner nodes, at 6 dB less passband gain, and the whole bench reads 1.383 V at tt, at a
       node 3 tail.
     - whole.vce_max_v at every corner; listed in signoff/pending
   * - 31
     - The held sessions' operating point of csf_top failed at tt and fast_hot nominal and in a
       tt sample, leaving the trim, noise and iip3 rows without a figure.
     - major
     - The cause was bias_gen's vcm buffer: with only gates on vcm, the OTA's tail and mirror
       could turn off together within Newton's iterations. vcm is now the top of the reference
       stack at 40 uA, and every held deck that had failed converged. The held session runs
       Newton with gmin 1e-10 and the stepping methods, with the transient op off, because its
       end state gave a wrong AC response, and a second attempt starts Newton from the end
       state of a power-up transient.
     - trim, noise, iip3 and psrr at every corner
   * - 32
     - The lock record summed its check times in seconds and skipped its last check (found by
       reading the record of a slow_cold psrr sample), and one slow_cold sample needs 52 us.
     - minor
     - The checks are counted in chunks of eight periods, the last at 56 us after release, in
       the lock deck and the whole bench.
     - psrr at slow_cold, six samples
   * - 33
     - The slave's output node ran at twice the input cells' swing, so the full-scale input
       overdrove its termination and feedback cells and the node swung until the cells switched
       fully (1.45 V peak differential at tt, code 126).
     - major
     - The output node is scaled down by 2 (one cell from node 4, two back into it, loads to
       match), at 6 dB less passband gain. IIP3 at slow_cold rose from -9.68 to +2.36 dBVrms,
       and noise at fast_hot from 36.96 to 39.75 nV/rtHz.
     - whole.vce_max_v, noise and iip3 at every corner; benches/slave_swing.py by hand
   * - 34
     - The kit's cap_cmim model leaves the plate parasitics to extraction, about 2 fF a unit, so
       the drawn master peaks about 2% below its schematic at every corner, and the slave's
       schematic carries no such capacitance either.
     - minor
     - None yet. The shift is alike at every corner (0.13% spread), so the loop and the trim take
       it up; the master_core row allows 2% for it. A plate estimate in cap_unit would let master
       and slave schematics carry the same capacitance.
     - signoff/master_core.toml, master_f0 at three corners on the extracted layout
   * - 35
     - Lock acquisition depended on where the integrator's reset landed: 16.6% below lock at
       slow_cold, where the detector gives about half its linear current, 22.4% above at
       fast_hot, and slow_cold sample 1 took 52.5 us.
     - blocker
     - loop_int has 4 pF fixed and 8 pF switched integrating capacitance. For 30 reference
       periods after release (acq) the switched part hangs on a follower of sum and 330 kohm
       joins the ripple resistor, so the loop runs three times faster and returns without a
       step. int_rst ends after 5 periods. Hand lock sessions read 6.2, 10.9 and 11.2 us
       (nominal) and 17.5 us for slow_cold sample 1. The loop model then gave 42 to 53 degrees
       of margin in acquisition, from the OTA's feedforward zero near 230 kHz, so 230 kohm in
       series with the fixed 4 pF nulls it: 75.9, 84.4 and 63.8 degrees in acquisition and
       75.2, 76.7 and 72.9 locked (Tuning loop note). The clean-clone CI run of commit eb594e7
       read lock.settle_us 5.46, 16.75 and 6.22 us and psrr.settle_us 5.45 to 18.27 us over the
       18 samples. The 30 us row holds everywhere, and the 15 us aim is missed by the slow_cold
       lock record, whose figure single-point spikes of ictl_m set, and by three psrr samples
       (signoff/pending). The run of commit e75f34f, whose samples are new draws, read 15.75,
       9.33 and 6.22 us and 5.43 to 22.76 us, sample 3 being the slowest at every corner.
     - lock.settle_us at every corner; psrr.settle_us over six samples a corner (project row
       psrr_settle); the margins from python3 benches/loop_model.py, outside CI
   * - 36
     - ready rises on a count of 64 periods, and the logic's reset has no vcc-present term.
     - major
     - vcc_det on vddd holds the logic in reset until vcc passes 2.2 to 2.6 V (134 to 181 mV of
       hysteresis). lock_det compares vint's change over windows of eight reference periods with
       a threshold worth about 0.5% of ictl_m, and checks vint's range and the clock. The logic
       raises ready after two quiet windows that start after acq has ended, takes it down on a
       busy window or a stopped clock, holds the integrator in reset while the clock is stopped
       and restarts the loop when it is back.
     - lock.ready_err_pct at every corner (project row ready_lock_error), vcc_det rows
       vcc_ok_threshold and vcc_ok_hysteresis; ``make lock-supply-order``, ``make lock-relock``
       and ``make lock-det`` outside CI (Tuning loop note)
   * - 37
     - loop_int's conveyor mirror was one 8u/4u NMOS a side, 24 to 60 nA of systematic offset
       and about 75 to 100 nA sigma, against 34 to 48 nA a percent of f0.
     - major
     - Twice the gate area and 0.3 V of rppd degeneration. Sample 1 at slow_cold moved its lock
       point by 1.7% with it.
     - psrr.master_err_pct per sample; trim over five samples at slow_cold (commit 4797d30)
       and fast_hot (commit c70b518), each trimmed at room conditions, outside CI (Tuning loop
       note, Lock offset): every cutoff figure within 6%, the worst -4.16% at 40 MHz
   * - 38
     - The phase detector's quad sits at 0.27 V Vce at slow_cold (0.19 V with vcm 3 sigma high).
     - major
     - ref_driver places lop and lon a PTAT drop (60 kohm of rhigh into half of ibias, returned
       by matched PMOS sources, bypassed by 1 pF) below the attenuator's top, so the quad bases
       sit about 0.3 V lower while sq keeps vcm and phase_det is unchanged. The phase_det deck
       reads the quad at 0.574 V at slow_cold, 0.500 and 0.635 V with vcm 3 sigma high and low,
       and the gain within 0.06% of the old driver's; the lock bench reads 0.644, 0.576 and
       0.576 V at tt, slow_cold and fast_hot (commit 1b33ae2, schematic). A first attempt with
       the shift inside phase_det was taken back (Design failures).
     - lock.quad_vce_min_v at every corner (project row quad_headroom, at least 0.4 V);
       benches/phase_det.sp by hand with dvcm
   * - 39
     - Powered down from code 126 with the full-scale input, a gm_cell tail reached 1.480 V at
       ff, 85 C, 3.0 V and 1.455 V at ss, -20 C, 3.6 V, since the hold followed vcc and the load
       gate lagged the tails.
     - major
     - The load gate is lifted at pd from a precharged 1 pF, and the hold is a zero-tc NMOS
       diode near 1.0 V. whole reads 1.274 V at ss, -20 C, 3.6 V and 1.259 V at ff, 85 C,
       3.0 V (signoff sim of whole with --at vdd, commit 490168c, schematic), against 1.45 V,
       and the same at commit e75f34f, after the LO level shift.
     - vce_peak.vce_max_v at every corner at 3.0 and 3.6 V (project row npn_vce_supply_ends)
   * - 40
     - The cutoff linearity figure took codes whose four binary bits were zero except at 126.
     - minor
     - Linearity over 20 codes: 1, 2 and 4 alone, 56 against 48, and both sides of every segment
       boundary. At tt the worst is still code 126 (-1.55%).
     - trim.linearity_pct at every corner
   * - 41
     - The README gave IIP3 at -30 dBVrms a tone only, where the third- and fifth-order terms
       nearly cancel, so its figure looked better than the worst level.
     - minor
     - The README gives the worst IIP3 over -40, -35, -30 and -25 dBVrms beside the -30 dBVrms
       row figure at every corner: -2.25, -6.71 and +0.37 dBVrms at tt, slow_cold and fast_hot,
       the first two at -25 dBVrms (commit e9bd735, schematic). From -40 to -30 dBVrms the
       slow_cold levels read -2.48, -0.65 and +2.35 dBVrms.
     - ``make iip3-levels`` outside CI, named with its commit in the README
   * - 42
     - A sign-off took 455 to 553 minutes of CPU and 77 to 90 minutes of wall time on 8 cores,
       against about 200 minutes of CPU for a CI machine of 2 cores.
     - major
     - Not met. The lock sessions of the held benches leave out the slave, the DAC's code lines
       and lock_det, end once locked and run once a sign-off, the whole bench solves with KLU,
       and the reference step and the IIP3 levels other than -30 dBVrms run outside CI. A
       clean-clone run of commit 8a5b78c still took 437 minutes of CPU and 67 minutes of wall
       time (CPU ledger).
     - /usr/bin/time -v bash .ci/run in a clean clone (CPU ledger); listed in signoff/pending
   * - 43
     - A code step from 126 to 0 dropped ictl_s within 15 ns, and xg11's tails reached 1.71 V
       at fast_hot.
     - major
     - A copy of ref_lo lifts an off segment's gates, so a segment turns off in about 100 ns; the
       strong pull-up stays on in DC. 1.14 V at most (Design failures).
     - npn_vce_code_step at both supply ends
   * - 44
     - lock_det's range edges missed the locked vint at wcs/85 C, ff/wcs and bcs/-20 C, so ready
       never rose.
     - major
     - Lower edge from a rhigh tap of the bias, upper edge at vcc less one PMOS Vsg.
     - lock_range rows, signoff/crossings.toml
