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
extracted, and signed off alone by signoff/master_core.toml (doc/master_core.rst); the csf
benches still simulate the schematic master. The tuning loop's linear model and margins are in
doc/tuning_loop.rst. signoff/pending lists every row, part and fault that is not met or not
built, with its reason; the model, the tester and the logic's bench and flow are not built yet.

The slave figures come from held sessions: the loop locks in a transient, then vint is held at
its locked value and the logic lines are tied static for the AC, noise and two-tone runs. Their
operating points of csf_top are the weak point. They start with gmin 1e-10, fall back to the
lock's end state as nodesets, and still fail at some codes, corners and samples
(doc/failures.rst).

## Results

Every figure below comes from the schematic. None is from an extracted layout or the model. "CI
run" is `signoff run signoff/csf.toml` in a clean clone of commit 0040a47 with an empty HOME.

| figure | value | limit | run |
|---|---|---|---|
| lock.settle_us | 4.59 (tt), 22.50 (slow_cold), 15.40 (fast_hot) us | at most 30 | CI run |
| lock.code_step_pct | 0.21, 0.41, 0.13% | at most 1 | CI run |
| lock.ref_step_overshoot_pct, 2% reference step | 4.7, 8.7, 1.7% | printed | CI run |
| lock.ictl_m_ua | 102.8, 94.1, 112.0 uA | | CI run |
| noise.vn_1m_nv | 30.4 (tt), 25.4 (slow_cold) nV/rtHz | at most 45 | CI run |
| iip3.iip3_dbvrms at tt, -30 dBVrms a tone | -5.5 dBVrms (-0.2 at -35, -11.3 at -25) | at least -10 | CI run |
| iip3.iip3_dbvrms at fast_hot, -30 dBVrms a tone | -0.56 dBVrms (+0.12 at -35) | at least -10 | the two-tone extractor on the records of a `signoff sim` iip3 run at fast_hot that timed out after them |
| trim error at code 56 after trim, room conditions | -0.78% (tt), +0.45% (fast_hot), both trim code 5 | | records of `signoff sim` trim runs at tt and fast_hot, room sessions |
| psrr.psrr_1m_db, tt samples 1 to 5 | 67.2 to 83.8 dB | at least 40 | CI run |
| trim.err4/err20/err40_pct, tt samples 1 to 3 | -3.0 to +1.5% | within 6 | CI run |
| trim.atten80_db, tt samples 1 to 3 | 60.2 to 60.7 dB | stretch 50 | CI run |
| whole.fc20_mhz | 21.22 (tt), 20.87 (slow_cold), 21.62 (fast_hot) MHz | 16.9 to 25.3 | `signoff sim signoff/csf.toml whole`, three corners, commit 0040a47 |
| whole.supply_ma | 3.21 (tt), 2.89, 3.57 mA | at most 3.5 at tt | same run |
| whole.vce_max_v | 1.383 (tt), 1.428 (fast_hot) V | at most 1.5 | `signoff sim signoff/csf.toml whole`; tt on this circuit, at a gm_cell tail of node 3 (xslave.xg34.xtb1); fast_hot before the output node was scaled down, at bias_gen's xqt in power-down |
| dac.step_min_lsb, worst of 10 samples | 0.889 (tt), 0.890 (slow_cold), 0.889 (fast_hot) | at least 0.5 | `signoff sim signoff/csf.toml dac --samples 10`, each corner, default solver |
| startup.start_us | 0.29 to 0.33 | at most 5 | `signoff sim signoff/csf.toml startup --corner C`, three corners |
| stability.pm_cmfb_deg | 66.1 to 70.2 deg | at least 60 | hand runs of benches/loop_cmfb.sp, three corners |
| stability.pm_integrator_deg, pm_vi_deg at tt | 90.0, 83.7 deg | at least 60 | `signoff sim signoff/csf.toml stability --corner tt` |
| gm_bias beta-helper loop, worst | 78.4 deg | printed | hand runs of benches/loop_gm_bias.sp, three corners |

signoff/pending says which rows fail and why. The held sessions of trim, noise, iip3 and psrr now
start from the lock's own end state (nodesets), with one retry at gmin 1e-10. A clean-clone CI
run at commit 1be8d20, stopped unfinished after about 120 minutes, read noise.vn_1m_nv 30.41
(tt), 25.56 (slow_cold) and 36.96 (fast_hot) nV/rtHz, iip3 -5.50 (tt), -9.68 (slow_cold) and
-0.55 (fast_hot) dBVrms with IM3 slopes of 3.3 to 5.7 from -35 to -25 dBVrms, the tt trim rows -0.31, -0.79 and -1.51%
after trim, psrr_1m 60.8 to 70.6 dB over the samples that ended, and at tt whole.fc20_mhz
21.22 MHz, whole.supply_ma 3.208 mA and whole.vce_max_v 1.523 V, so function_tt is met. The operating points of the AC runs
in the trim sweeps still fail at slow_cold, fast_hot and tt sample 1. That run includes the
node_load and gm_cell tail holds. Of the table above, only whole.vce_max_v comes from the
circuit with the holds.

The slave's output node is now scaled down by 2, which costs 6 dB of passband gain, so that the
full-scale input no longer overdrives it (Design failures, "lpf5: output node overdriven by the
full-scale input"). On that circuit the whole bench at tt reads whole.vce_max_v 1.383 V, fc20
21.217 MHz and 3.208 mA, the noise bench at fast_hot 39.75 nV/rtHz (gain -6.82 dB), the iip3
bench at slow_cold +2.36 dBVrms at -30 dBVrms a tone (-6.68 at -25), and the stability bench at
tt the figures in the table. The other figures above were not run again.
benches/slave_swing.py runs the slave alone with an ideal control current by hand, outside the
sign-off, for the largest Vce at full scale, the noise at 1 MHz and a two-tone IIP3.

## Sign-off

The project needs `signoff`, the installed sign-off command. It judges every bench at the typical,
slow and fast corners against the locked rows in signoff/csf.limits.toml. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Run the main job, the whole macro at the typical corner with its figures printed:

    make whole

Run the tests (measurement tests, then the whole sign-off, then the pending list):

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
