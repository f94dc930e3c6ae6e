# csf

csf is the I-channel channel-select filter of a direct-conversion satellite TV tuner, a hard macro
on IHP SG13G2. A 5th-order Butterworth leapfrog Gm-C low-pass (the slave) takes the VGA's output
through 200 ohm per side and drives an ADC input of 2 pF per side. Its cutoff is
f_ref x (2 + code/7), 4 to 40 MHz with the 2 MHz reference. A master biquad built from the
slave's unit cells is phase-locked to the reference, and its control current, scaled by a 4-bit
trim and a 7-bit DAC outside the loop, becomes the slave's. The Gm cell is an emitter-degenerated
multitanh doublet of npn13G2 pairs (1:4 and 4:1) with ratioed diode degeneration.

```
clk_ref -> ref_driver --20 mV square--> biquad_master --low-pass--> phase_det <--LO-- ref_driver
                                          ^ ictl_m                       | current
bias_gen --bleed, biases, vcm--> vi_conv <----------vint-------------- loop_int (int_rst)
                                  \--> ref_lo, ref_hi x (30 + T)/37.5
code, trim, pd --> csf_ctrl --> level_shift --> dac7 --ictl_s--> lpf5 (slave)
inp, inn (200 ohm per side) -------------------------------------> lpf5 --> outp, outn (2 pF)
```

## Status

Every block of the plan is present as a hand-written subcircuit in ip/, the logic is
rtl/csf_ctrl.sv, and every transistor row has its bench. The whole macro runs on transistors with
its logic from a supply ramp through lock, a multitone, a code step, a full-scale input and a
power-down. The master biquad is drawn by layout/biquad_master.py, DRC clean, LVS matched and
extracted, and signed off alone by signoff/master_core.toml (master_core layout note); the csf
benches still simulate the schematic master. The tuning loop's linear model and margins are in
the Tuning loop note. signoff/pending lists every row, part and fault that is not met or not
built, with its reason; the model, the tester and the logic's bench and flow are not built yet.

The slave figures come from held sessions: the loop locks in a transient, then vint is held at
its locked value and the logic lines are tied static for the AC, noise and two-tone runs. Their
operating points of csf_top converge since vcm comes straight from bias_gen's reference stack
rather than through an OTA follower (Design failures). A lock session that two benches would run
alike, to the byte, is run once a sign-off and its record taken by both (CPU ledger). The
crossings of every block's short bench are in the Crossings note, and the power-down operating
point in the Headroom ledger.

dac7 connects a segment's gates to ref_hi within ns when its line rises, and turns the segment
off in about 100 ns when it falls: a copy of ref_lo lifts the gates at a set rate, and the strong
pull-up that holds them at vcc comes on 0.2 to 0.4 us later. A full-scale step down in code
therefore moves the slave's tails no faster than node_load's common-mode loops follow, and the
npn13G2 tails under the summed nodes stay within 1.5 V (vce_peak's code step record). At a carry
the segment that turns off is the slow one, so ictl_s overshoots its new value by 6 to 11 LSB
for about 100 ns (hand runs of dac7 alone into gm_bias at tt, schematic, Design failures).

The tuning loop acquires in a fast mode: for 30 reference periods after release the logic's acq
line takes two thirds of the integrating capacitance out of the loop and shortens the ripple
pole, so the loop runs three times faster, then puts it back without a step. vcc_det holds the
logic in reset until vcc is present, so the loop starts the same way whatever the supply order.
lock_det watches vint's change over windows of eight reference periods. ready rises at the end
of the second quiet window after acquisition ends, 24.75 us after release in the lock bench at
tt, slow_cold and fast_hot, or a window later where the loop settles more slowly. It falls on a
busy window or a stopped clk_ref, and a stopped clock restarts the loop from its reset.
lock_det's range check counts vint as in range from about 0.25 V up to vcc less one PMOS Vsg,
which brackets the locked vint (0.54 to 1.71 V in the cases run) and catches the integrator held
at either rail. signoff/crossings.toml holds those margins at the three corners and nine
crossings (Crossings note). The relock runs (vcc after release, 100 nA either way at the
integrator input, clk_ref stopped for 20 us) each lock again within 30 us (Tuning loop note).

The worst lock time in the CI run of commit 8a5b78c is 22.76 us from release (psrr, slow_cold
sample 3), against the 30 us limit, which holds at every corner and sample. The 15 us aim is not
met. Sample 3 takes 21.7 to 22.8 us at every corner, with its period mean as slow, and the lock
bench reads 15.75 us at tt, set by a single point of ictl_m at the end of acquisition while its
period mean is settled by 5.5 us (signoff/pending). At both supply crossings the whole bench
reads its largest npn13G2 Vce at 1.274 V (ss, -20 C, 3.6 V) and 1.259 V (ff, 85 C, 3.0 V),
against the plan's 1.45 V, and draws 2.96 and 3.55 mA there, the supply row being judged at tt
(signoff sim of whole with --at vdd, commit e75f34f, schematic). The
phase detector's quad keeps 0.576 V at slow_cold in the lock bench, with ref_driver's LO shifted
down by a PTAT drop (Design failures).

## Results

Every figure below comes from the schematic, except master_f0, which comes from the extracted
master_core layout. None is from the behavioural model; the two tuning loop rows come from the
linear loop model of the Tuning loop note, whose parameters are schematic block runs. "CI run" is `make test` (.ci/run) in a clean clone of
commit 8a5b78c with an empty HOME; tt, slow_cold and fast_hot in that order. The LO level shift
in ref_driver added devices ahead of the other blocks, and dac7's turn-off added devices ahead
of the slave, so every mismatch sample is a new draw against earlier runs.

| figure | value | limit | run |
|---|---|---|---|
| whole.fc20_mhz | 21.07, 20.80, 21.33 MHz | 16.9 to 25.3 | CI run |
| whole.supply_ma | 3.23, 2.91, 3.60 mA | at most 3.5 at tt | CI run |
| whole.vce_max_v | 1.238, 1.233, 1.259 V | at most 1.5 | CI run |
| whole.vce_max_v at the crossings (ss, -20 C, 3.6 V and ff, 85 C, 3.0 V) | 1.274 and 1.259 V | at most 1.45 (plan) | signoff sim of whole with --at vdd, commit e75f34f |
| vce_peak.vce_max_v at 3.0 and 3.6 V | 1.213 and 1.255, 1.220 and 1.261, 1.239 and 1.261 V | at most 1.5 | CI run |
| vce_peak.vce_code_step_max_v, every code line from 126 to 0, at 3.0 and 3.6 V | 1.076 and 1.078, 1.025 and 1.028, 1.135 and 1.138 V | at most 1.5 | CI run |
| vce_peak.ictl_s_settle_ns, ictl_s within 1% of its code 0 value after that step | 313 and 274, 274 and 272, 325 and 264 ns | printed | CI run |
| lock.settle_us (period mean) | 15.75 (5.5), 9.33 (9.5), 6.22 (6.5) us | at most 30, aim 15 | CI run |
| psrr.settle_us, six samples a corner | 5.43 to 22.23, 7.06 to 22.76, 5.90 to 21.73 us | at most 30, aim 15 | CI run |
| lock.code_step_pct | 0.197, 0.323, 0.119% | at most 1 | CI run |
| lock.ready_err_pct, ready 24.75 us after release | 0.197, 0.323, 0.131% | at most 1 | CI run |
| lock.quad_vce_min_v | 0.644, 0.576, 0.576 V | at least 0.4 | CI run |
| psrr.master_err_pct, master f0 against f_ref per sample | -1.12 to 0.64, -1.37 to 0.59, -0.77 to 0.67% | printed | CI run |
| tuning loop crossover and phase margin, locked | 31.6 kHz and 75.1 deg, 23.9 and 76.6, 41.8 and 72.7 | at least 60 deg | benches/loop_model.py at commit e9bd735 (Tuning loop note) |
| the same in acquisition | 102.3 kHz and 76.1 deg, 82.4 and 84.6, 126.4 and 63.7 | at least 60 deg | the same |
| trim.err4_pct, err20_pct, err40_pct after trim | 1.49, 1.13, 0.47% (tt); 0.31, -0.20, -1.22% (slow_cold); 0.01, -0.19, -0.74% (fast_hot) | within 6 | CI run |
| the same, five tt samples each trimmed | -2.40 to 3.27, -1.20 to 1.01, -2.16 to 0.65% | within 6 | CI run |
| trim.linearity_pct, 20 codes | 1.78, 1.22, 0.74% | at most 6 | CI run |
| trim.atten80_db | 59.3, 59.1, 60.8 dB | at least 50, stretch | CI run |
| noise.vn_1m_nv, referred to the VGA's open-circuit differential source voltage, with 200 ohm per side in circuit (the pins see half of it) | 32.84, 27.39, 40.03 nV/rtHz | at most 45 | CI run |
| iip3.iip3_dbvrms, -30 dBVrms a tone, referred to the VGA's open-circuit differential source voltage, with 200 ohm per side in circuit (the pins see half of it) | +5.13, +2.35, +3.00 dBVrms | at least -10 | CI run |
| IIP3, worst of -40, -35, -30 and -25 dBVrms a tone, referred to the VGA's open-circuit differential source voltage, with 200 ohm per side in circuit (the pins see half of it) | -2.25 (at -25), -6.71 (at -25), +0.37 dBVrms (at -40) | at least -10 | `make iip3-levels` at commit e9bd735 |
| psrr.psrr_1m_db, six samples a corner | 62.7 to 72.8, 63.0 to 73.2, 61.8 to 72.2 dB | at least 40 | CI run |
| dac.step_min_lsb, worst of 10 samples | 0.887, 0.878, 0.890 LSB | at least 0.5 | CI run |
| startup.start_us | 0.39, 0.42, 0.38 us | at most 5 | CI run |
| vcc_det rise threshold and hysteresis | 2.48 V and 168 mV, 2.63 and 134, 2.22 and 181 | at most 2.85 V, at least 50 mV | CI run |
| planted fault dac7_short_segment (dac_monotonic) | caught | fails its row | CI run |
| stability.pm_cmfb_deg | 68.6, 70.5, 66.4 deg | at least 60 | CI run |
| stability.pm_integrator_deg, pm_vi_deg | 89.5 to 90.3, 82.8 to 84.4 deg | at least 60 | CI run |
| master_core.master_f0 (extracted) | 1.835 to 1.858 MHz over the three corners | 1.815 to 1.916 | CI run, signoff/master_core.toml |
| lock_range margins of lock_det's range edges, 12 cases | at least 0.245 V below the locked vint, 0.465 V above it, 0.197 V inside vint's reach | at least 0.15 | CI run, signoff/crossings.toml |

The slave's output node is scaled down by 2, at 6 dB less passband gain, so that the full-scale
input no longer overdrives it (Design failures). signoff/pending says which rows are not met
and why.

## Sign-off

The project needs `signoff`, the installed sign-off command. It judges every bench at the typical,
slow and fast corners against the locked rows in signoff/csf.limits.toml. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Run the main job, the whole macro at the typical corner with its figures printed:

    make whole

Run the tests (measurement tests, then the sign-off of master_core, of lock_det's range at the
crossings and of the whole macro, then the pending list):

    make test

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file; lpf5, biquad_master, csf_ctrl and csf_top are included by the benches |
| rtl/ | control logic and its d_cosim top |
| benches/ | plain ngspice decks and the command benches that lock first |
| measure/ | the lock-first runner, the -3 dB finder and two-tone extractor (SystemVerilog), the npn Vce probe writer |
| tests/ | tests of the measurement code, planted faults |
| doc/ | design review, failures, headroom ledger, CPU ledger |
