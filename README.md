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
rather than through an OTA follower (Design failures). The crossings of every block's short
bench are in the Crossings note, and the power-down operating point in the Headroom ledger.

The tuning loop acquires in a fast mode: for 30 reference periods after release the logic's acq
line takes two thirds of the integrating capacitance out of the loop and shortens the ripple
pole, so the loop runs three times faster, then puts it back without a step. Hand lock sessions
on the schematic read 6.2, 10.9 and 11.2 us from release at tt, slow_cold and fast_hot, and
17.5 us for the slowest slow_cold psrr sample, against the 15 us aim and the 30 us limit. The
lock bench (signoff sim of lock at three corners, schematic) reads settle 6.21, 11.16 and 11.40
us, code_step_pct 0.10, 0.33 and 0.37%, with the phase detector's quad bases shifted below the LO (since taken back, Design failures), in
60 minutes of CPU for the three records against about 141 before. The table below predates these
changes and is to be refreshed from a CI run.

## Results

Every figure below comes from the schematic, except master_f0, which comes from the extracted
master_core layout. None is from the model. "CI run" is `make test` (.ci/run) in a clean clone of
commit f104b25 with an empty HOME; tt, slow_cold and fast_hot in that order.

| figure | value | limit | run |
|---|---|---|---|
| whole.fc20_mhz | 21.22, 20.86, 21.62 MHz | 16.9 to 25.3 | CI run |
| whole.supply_ma | 3.23, 2.90, 3.60 mA | at most 3.5 at tt | CI run |
| whole.vce_max_v | 1.388, 1.350, 1.428 V | at most 1.5 | CI run |
| lock.settle_us | 4.60, 22.50, 15.41 us | at most 30 | CI run |
| lock.code_step_pct | 0.13, 0.12, 0.15% | at most 1 | CI run |
| lock.ref_step_overshoot_pct, 2% reference step, 60 periods | 0.01, 0.10, 0.03% | printed | CI run |
| tuning loop crossover and phase margin | 31.6 kHz and 71.8 deg, 23.8 and 72.9, 41.9 and 70.2 | | benches/loop_model.py (Tuning loop note) |
| trim.err4_pct, err20_pct, err40_pct after trim | -0.34, -0.83, -1.55% (tt); 0.65, 0.16, -0.81% (slow_cold); 1.18, 0.98, 0.49% (fast_hot) | within 6 | CI run |
| the same, five tt samples each trimmed | -1.31 to 3.01, -1.34 to 0.71, -1.79 to -0.70% | within 6 | CI run |
| trim.linearity_pct | 1.55, 0.81, 1.21% | at most 6 | CI run |
| trim.atten80_db | 60.1, 58.9, 60.3 dB | at least 50, stretch | CI run |
| noise.vn_1m_nv | 32.70, 27.33, 39.75 nV/rtHz | at most 45 | CI run |
| iip3.iip3_dbvrms, -30 dBVrms a tone (other levels by `make iip3-levels`: worst -2.19, -6.68, +0.62 dBVrms) | +5.12, +2.36, +3.10 dBVrms | at least -10 | CI run |
| psrr.psrr_1m_db, six samples a corner | 57.1 to 71.7, 57.8 to 71.1 (sample 1 did not lock), 56.3 to 72.0 dB | at least 40 | CI run |
| dac.step_min_lsb, worst of 10 samples | 0.889 LSB worst over three corners | at least 0.5 | CI run |
| startup.start_us | 0.39, 0.42, 0.38 us | at most 5 | CI run |
| planted fault dac7_short_segment (dac_monotonic) | caught | fails its row | CI run |
| stability.pm_cmfb_deg | 68.4, 70.2, 66.0 deg | at least 60 | CI run |
| stability.pm_integrator_deg, pm_vi_deg | 89.8 to 90.6, 82.8 to 84.4 deg | at least 60 | CI run |
| master_core.master_f0 (extracted) | 1.847, 1.835, 1.858 MHz | 1.815 to 1.916 | CI run, signoff/master_core.toml |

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

Run the tests (measurement tests, then the sign-off of master_core and of the whole macro, then
the pending list):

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
