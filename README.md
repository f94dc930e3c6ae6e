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

This is a first cut of the whole circuit on transistors. Every block of the plan is present as a
hand-written subcircuit in ip/, the logic is rtl/csf_ctrl.sv, and every transistor row has its
bench. The whole-macro transient does not yet complete: it stops with "timestep too small" about
15 us after the supply ramp, so function_tt and every lock-first row stand in signoff/pending.
signoff/pending lists every row, part and fault that is not met or not built, with its reason.

## Results

Every figure below comes from the schematic. None is from an extracted layout or the model.

| figure | value | limit | run |
|---|---|---|---|
| dac.step_min_lsb, worst of 10 samples | 0.942 to 0.944 | at least 0.5 | `signoff sim signoff/csf.toml dac --corner C`, tt, slow_cold, fast_hot |
| dac.dac_supply_ma, code 56 | 0.322 | budget 0.35 | same run, nominal |
| startup.start_us | 0.26 to 0.33 | at most 5 | `signoff sim signoff/csf.toml startup --corner C`, three corners |
| stability.pm_integrator_deg | 89.9 to 90.6 | at least 60 | `signoff sim signoff/csf.toml stability --corner C`, three corners |
| stability.pm_vi_deg | 89.7 to 90.6 | at least 60 | same run |
| slave cutoff at 100 uA control current | 20.0 MHz | | hand AC run of lpf5 at tt, fixed control current |
| slave noise at 1 MHz | 31.7 nV/rtHz | at most 45 | hand .noise run of lpf5 at tt, fixed control current |
| slave IIP3, 10 and 11 MHz at -30 dBVrms | -5.6 dBVrms | at least -10 | hand transient of lpf5 at tt, fixed control current |
| slave attenuation at 80 MHz | 59.9 dB | stretch 50 | hand AC run of lpf5 at tt |

The hand runs are not sign-off figures: they drive the slave's gm_bias from an ideal current
instead of the locked loop. They show what the lock-first benches should read once the whole
transient runs.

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
