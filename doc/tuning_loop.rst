Tuning loop
===========

The master biquad is held at the reference frequency by a loop with one integrator. ref_driver
turns the 2 MHz clk_ref into a 20 mV square for the master and a large LO referred to vcm.
phase_det multiplies the LO by the master's low-pass output, whose phase at f_ref is -90 degrees
when the master's f0 equals f_ref, so the average differential output current is zero there.
loop_int takes the difference of the two output currents through its current conveyor, integrates
it on 12 pF and filters it with the 1 Mohm and 0.4 pF ripple pole. For 30 reference periods after
release (acq) 8 pF of the 12 hang on a follower of the summing node and 330 kohm joins the ripple
resistor, so the loop acquires three times faster, and the capacitance goes back with no step. vi_conv turns vint into
ictl_m, and the master's gm_bias sets the master's Gm, and so its f0, from ictl_m.

We model the loop from measurements of the blocks, each taken from a small ngspice deck of the
project's own subcircuits at the locked operating point of the lock bench. Every figure in this
note comes from the schematic. None is from an extracted layout.

Loop model
----------

With x the relative change of ictl_m, the return ratio is

.. math::

   T(s) = \frac{G_x}{I_{lock}} \, \frac{1}{1 + s\tau_e} \,
          \frac{1 - sR_zC}{sC} \, \frac{1}{1 + s\tau_r} \, \frac{K_{vi}}{1 + s/\omega_{vi}}

- G_x is the detector's average differential current per unit of ln(ictl_m), with the master in
  the path. It is measured directly, so the master's phase slope and the detector gain need not
  be multiplied by hand. The split into radians is given as a check.
- tau_e is the lag of the master's phase behind a change of its Gm, the envelope time constant
  of a resonator of Q 2.
- C is the effective integrating capacitance. R_z is the real part of the integrator's
  transimpedance at its output, and it acts as a zero at 1/(2 pi R_z C), in the right half-plane
  where R_z is positive. The OTA's transconductance (about 20 uS) into its whole output load
  (2 pF and all 12 pF, since the switched part hangs on the follower in acquisition) puts it
  near 230 kHz in both modes. The 230 kohm in series with the fixed 4 pF cancels it in
  acquisition and halves its lag once locked.
- tau_r is the ripple pole as loaded by vi_conv's input and the vint route.
- K_vi and omega_vi are vi_conv's small-signal gain into the master's gm_bias and its pole.

Crossover and margin are read from the measured frequency responses of the integrator and the
V-I converter multiplied by the detector figures. The fitted form above gives the same crossover
within 0.15 kHz and the same margin within 0.05 degrees, and it is the form that the step
responses below are computed from.

Block figures
-------------

Each block deck was run by ``python3 benches/loop_model.py`` at the three corners of the
sign-off, nominal sample, seed 1, on the circuit of commit e9bd735. ictl_m and vint at lock are
those of the lock bench in the clean-clone CI run of commit eb594e7, whose loop differs only by
the LO level shift in ref_driver. The integrator deck runs once in each mode.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - deck
   * - master f0 at the locked ictl_m (small signal)
     - 2.003 MHz
     - 1.996 MHz
     - 2.005 MHz
     - benches/loop_master.sp
   * - master Q
     - 1.96
     - 1.96
     - 1.97
     - benches/loop_master.sp
   * - master phase slope at f_ref, d phi / d ln(ictl_m)
     - 3.90 rad
     - 3.88 rad
     - 3.91 rad
     - benches/loop_master.sp
   * - d ln(f0) / d ln(ictl_m)
     - 0.992
     - 0.990
     - 0.994
     - benches/loop_master.sp
   * - G_x, detector current per unit ln(ictl_m)
     - 4.02 uA
     - 3.36 uA
     - 4.72 uA
     - benches/loop_detector.sp
   * - detector gain per radian (G_x over the phase slope)
     - 1.03 uA/rad
     - 0.87 uA/rad
     - 1.21 uA/rad
     - both
   * - detector gain per percent of f0
     - 40.5 nA
     - 34.0 nA
     - 47.5 nA
     - both
   * - master low-pass peak, differential
     - 26.1 mV
     - 24.1 mV
     - 27.6 mV
     - benches/loop_detector.sp
   * - envelope pole 1/(2 pi tau_e)
     - 592 kHz
     - 567 kHz
     - 531 kHz
     - benches/loop_detector.sp
   * - C, locked
     - 12.1 pF
     - 13.3 pF
     - 10.9 pF
     - benches/loop_integrator.sp
   * - R_z and its zero, locked
     - 32 kohm, 412 kHz
     - 27 kohm, 452 kHz
     - 37 kohm, 393 kHz
     - benches/loop_integrator.sp
   * - ripple pole, locked
     - 309 kHz
     - 206 kHz
     - 512 kHz
     - benches/loop_integrator.sp
   * - C, acquisition
     - 4.04 pF
     - 4.44 pF
     - 3.64 pF
     - benches/loop_integrator.sp, acq_mode=1
   * - R_z, acquisition
     - -53 kohm
     - -130 kohm
     - 16 kohm
     - benches/loop_integrator.sp, acq_mode=1
   * - ripple pole, acquisition
     - 1.26 MHz
     - 837 kHz
     - 2.08 MHz
     - benches/loop_integrator.sp, acq_mode=1
   * - K_vi, dictl_m/dvint
     - 60.8 uA/V
     - 55.6 uA/V
     - 66.8 uA/V
     - benches/loop_vi.sp
   * - V-I pole
     - 1.18 MHz
     - 1.11 MHz
     - 1.21 MHz
     - benches/loop_vi.sp
   * - ictl_m at the bench's locked vint (bench 101.96, 93.74, 110.48 uA)
     - 102.0 uA
     - 93.74 uA
     - 110.5 uA
     - benches/loop_vi.sp

Notes on the decks:

- loop_master.sp runs biquad_master alone from an ideal control current, with phase_det as the
  load on its low-pass output. It takes AC at f_ref at 23 values of ictl_m from 0.6 to 1.4 of the
  locked value, and one sweep at lock for f0 and Q.
- loop_detector.sp runs ref_driver, biquad_master and phase_det for 17 us. The control current
  stays at lock for ten reference periods and then steps by +1, -2, +3 and -4% every six. Each
  level is averaged over its last two periods, and tau_e is fitted to the one-period running
  average after the first two steps. The detector outputs sit at the conveyor's input level from
  the integrator deck. The steps at 2% give the same slope as those at 1% within 0.5%. The
  fitted envelope pole lies 3 to 12% above the narrow-band estimate f0/2Q (511 to 517 kHz),
  which moves the margin by less than 0.5 degrees.
- loop_integrator.sp runs loop_int with phase_det on its inputs (LO held, no signal) and vi_conv
  with the master's gm_bias on vint. A 1 GH inductor closes the integrator at DC only and a
  source in series moves vint to the locked value. AC current is injected between the detector
  outputs. At tt the ripple pole sits at 309 kHz, against 381 kHz for the resistor and
  capacitor alone (a hand AC run of the two at tt), because vi_conv's input pair and the vint
  route add to the 0.4 pF. The resistor and capacitor corners move it to 206 and 512 kHz.
- loop_vi.sp runs vi_conv into the master's gm_bias, with DC from 0 to 1.6 V and AC at the
  locked vint.

Loop gain and margin
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - locked crossover
     - locked margin
     - acquisition crossover
     - acquisition margin
   * - tt
     - 31.6 kHz
     - 75.1 deg
     - 102.3 kHz
     - 76.1 deg
   * - slow_cold
     - 23.9 kHz
     - 76.6 deg
     - 82.4 kHz
     - 84.6 deg
   * - fast_hot
     - 41.8 kHz
     - 72.7 deg
     - 126.4 kHz
     - 63.7 deg

The crossover moves with the detector gain, which scales with the master's amplitude and the
detector's bias currents, and with C and K_vi. Once locked, the lags at crossover (commit c70b518) are 4.4, 5.7,
3.1 and 1.5 degrees at tt from the integrator's zero, the ripple pole, the envelope and vi_conv.
In acquisition the envelope pole (531 to 592 kHz) takes most, 10 degrees at tt and 13 at
fast_hot. The nulling resistor sits 16 kohm short of the zero at fast_hot and 130 kohm past it
at slow_cold, since the OTA's transconductance follows its bias and rhigh its own corner, so
fast_hot keeps the smallest margin. Without the resistor (commit 4797d30, the same decks) the
acquisition margin was 48.3, 52.8 and 42.0 degrees and the locked margin 71.7, 72.7 and 70.2.

Against the lock bench
----------------------

The model's time-domain form follows the bench's own procedure. The record starts when the
logic ends int_rst, 3.25 us after power-down release, with vint at the reset level from the
integrator deck, and the loop runs in acquisition until 15.75 us. The detector is taken as
large-signal, A(ictl_m) sin(phi(ictl_m) - phi_lock), from the master deck's amplitude and phase
at f_ref and scaled to G_x. The lock is checked every eight reference periods, and the figures
are taken from period averages exactly as the bench takes them.

.. list-table::
   :header-rows: 1

   * - figure
     - model tt, slow_cold, fast_hot (commit e9bd735)
     - lock bench (clean-clone CI run of commit eb594e7, schematic)
   * - settle from release, last time outside 1%
     - 3.55, 9.82, 6.22 us
     - 5.46, 16.75, 6.22 us; the period mean 5.5, 9.5, 6.5 us
   * - locked ictl_m
     - 102.0, 93.7, 110.5 uA
     - 101.96, 93.74, 110.48 uA
   * - reset level against lock
     - +1.2, -16.2, +24.1%
     -
   * - 2% reference step, true overshoot
     - none at any corner
     - not run on this loop
   * - 2% reference step, 10% and 1% settling
     - 9.9 and 18.0, 13.4 and 24.7, 7.2 and 12.8 us
     - not run on this loop

At tt the reset level lies 1.2% above lock, so the model's 3.55 us is the time to cross into
the band, while the bench also contains the start-up of the bias and the master. At slow_cold
and fast_hot the time is the loop's acquisition from 16.2% below and 24.1% above lock. The
model and the period mean of the bench agree within 0.4 us there. The bench's own settle figure
at slow_cold, 16.75 us, is set by single-point spikes of ictl_m at clock edges after the end of
acquisition (Design failures), which the model does not contain.

The reference step bench (make lock-ref-step) was last run on the loop without acquisition mode
(commit 0040a47). There its printed overshoot, 4.73, 8.72 and 1.67%, agreed with the model within
0.12% but is not an overshoot. The bench takes its final value as the mean of periods 17 to 24
after the step and its peak as the largest of all 24, so on a loop that rises monotonically and
has reached only 85 to 98% of its step by then the figure is the rise of the still-settling
tail. The model's step response of the locked loop has no overshoot at any corner, and the
stability of the tuning loop is shown by the margins above.

Lock offset
-----------

The detector deck reads its null 0.05% (tt), 0.14% (slow_cold) and 0.11% (fast_hot) off the
bench's locked ictl_m, where it supplies -2.8, -5.4 and -5.8 nA. That current is the conveyor's
own offset, -5.8, -7.7 and -3.2 nA, now that its NMOS mirror is longer and degenerated by 0.3 V
of rppd (loop_int). One percent of f0 is 34 to 47 nA of detector current, so the master's
small-signal f0 at lock sits 0.2, 0.1 and 0.15% above f_ref (2.004, 2.002 and 2.003 MHz), against
0.95, 0.25 and 1.6% with the former single-device mirror. The trim at room conditions removes the
tt part, and what is left across corners is far inside the 0.8% that the cutoff-error budget
allows for lock offset (csf architecture, Budgets).

Mismatch moves the lock point further. We ran the trim bench at the two extreme corners with
five samples, each trimmed at room conditions as production does (`signoff sim
signoff/csf.toml trim --corner slow_cold --samples 5` on commit 4797d30, before the nulling
resistor, and the same at fast_hot on commit c70b518, both on the schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - slow_cold nominal
     - slow_cold, five samples
     - fast_hot nominal
     - fast_hot, five samples
   * - trim.err4_pct after trim
     - 0.51%
     - -0.84 to 4.92%
     - -0.04%
     - -0.48 to 2.16%
   * - trim.err20_pct after trim
     - 0.03%
     - -1.15 to 1.35%
     - -0.25%
     - -1.58 to 1.08%
   * - trim.err40_pct after trim
     - -0.97%
     - -2.03 to -0.58%
     - -0.79%
     - -4.16 to 0.88%
   * - trim.err20_pct before trim
     -
     - 2.33 to 12.54%
     - 7.67%
     - 4.15 to 19.75%
   * - trim code
     - 6
     -
     - 5
     - 1 to 6
   * - lock settle of the corner sessions
     -
     - 9.34 to 14.41 us
     - 6.22 us
     - 5.52 to 15.96 us

Every figure is within the 6% limit. The largest, -4.16% at 40 MHz in fast_hot sample 2, is the
slave's own mismatch at its top code, since the same sample reads -1.58% at 20 MHz.


Runs
----

- ``python3 benches/loop_model.py`` in the project root, all three corners, on commit e9bd735:
  15 ngspice runs of one thread, two at a time, 5 minutes of wall time beside other runs.
  Its figures above are from that run. It writes its table to build/loop_model/summary.txt and
  the decks' records beside it.
- The decks are run by hand and are not part of signoff/csf.toml. Their figures gate nothing.
- tests/measure/test_loop_model.py checks the script's crossover, averages, detector fit, bench
  figures and loop simulation on records with known answers.
- Not run: the model over mismatch samples, the corner crossings, the extracted master, and the
  reference step bench on the present loop.

Reset, ready and relock
-----------------------

The design review (Review of the corners) found two faults here: a logic reset that did not
wait for vcc, and a ready raised on a count of 64 periods whatever the loop's state.

- vcc_det (ip/vcc_det.sp) runs on vddd and holds vcc_ok low until vcc passes about two Vbe, one
  PMOS Vsg and a trip Vgs. The logic's reset is pd or not vcc_ok, so with vddd and pd released
  before vcc the integrator's reset starts only once vcc is there. It is the counterpart of
  level_shift's vddd-absent stack.
- lock_det (ip/lock_det.sp) compares vint's change over one window of eight reference periods
  with a threshold of two rhigh resistors at 2 uA, on two auto-zeroed switched-capacitor
  comparators, one for each sign. The logic samples vint at the end of the window's first
  period (lock_az), puts the plates on the threshold taps from its third (lock_tap) and reads
  lock_quiet at the edge that ends it. It also checks that vint lies between a tap of its bias
  resistor and vcc less one PMOS Vsg (0.26 to 2.41 V at tt, 0.23 to 2.08 V at slow_cold and
  0.30 to 2.72 V at fast_hot), so that the integrator is held at neither rail, and that clk_ref
  is running (lock_lost, 1.4 to 1.5 us after a stop at tt, 2.3 to 2.4 us at slow_cold and
  0.8 us at fast_hot). These are from ``make lock-det`` on commit c790817 (schematic), and the
  range's margins to the locked vint at the crossings are in the Crossings note.
- The logic (rtl/csf_ctrl.sv) counts a window only once acq has ended, and raises ready after
  two quiet windows in a row; a busy window or lock_lost takes it down. A stopped clk_ref
  (lock_lost) holds the integrator in reset at once, and the loop starts again, with its reset
  and acquisition, two cycles after the clock is back.

The slope threshold stands for an error of ictl_m through the loop's crossover: in locked mode
vint moves at about omega_c times its distance from lock, and 1% of ictl_m is about 17 mV of
vint (K_vi above). With lock_det's bench thresholds of 1.6 and 1.9 mV/us for a rising vint at
tt and fast_hot (1.4 and 1.9 mV/us falling) and the locked crossovers above, a quiet window means
an error below about 0.4 to 0.6%. At slow_cold the bench reads its third window busy even with
vint at rest, on the circuit before commit c790817 too, so it gives no slow_cold threshold
(Design failures). ready therefore rises at the end of the second quiet window after
acquisition ends, 24.75 us after release in the lock bench at tt, slow_cold and fast_hot, or a
window later where the loop settles more slowly. In the lock bench acq ends 15 us after the
start, and the first two windows after it are already quiet.
The step of the switched capacitance's return shows in a tt hand record (0.4% of ictl_m at the
end of acq, the window that holds it read busy), which is why windows count only after acq.

Runs on commit 640a5b0 unless the row names another, schematic, nominal sample, one ngspice
thread each:

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - result
   * - ``make rtl``
     - 
     - builds (iverilog), with 16 inputs and 21 outputs in the d_cosim image
   * - ``signoff sim signoff/csf.toml vcc_det``
     - tt / slow_cold / fast_hot
     - vcc_ok rises at 2.476 / 2.633 / 2.216 V of vcc and falls at 2.308 / 2.499 / 2.035 V
       (hysteresis 168 / 134 / 181 mV); 0.27 / 0.12 / 0.46 uA from vcc; ok 0.04 V with vcc absent
   * - ``signoff sim signoff/csf.toml lock -j 1``
     - tt
     - settle 5.47 us (6.2 us on commit 031c044), ictl_m 101.96 uA, vint 0.996 V, code step
       0.11%, quad Vce 0.493 V, ready 24.75 us after release, largest error while ready 0.13%
   * - the same
     - slow_cold
     - settle 9.50 us, ictl_m 93.74 uA, vint 1.119 V, code step 0.34%, quad Vce 0.267 V,
       ready 24.75 us after release, largest error while ready 0.34% (the code step's)
   * - the same
     - fast_hot
     - settle 6.22 us, ictl_m 110.46 uA, vint 0.827 V, code step 0.11%, quad Vce 0.557 V,
       ready 24.75 us, largest error while ready 0.12%
   * - the same on commit 490168c, whose lock records make their first check 20 us after
       release, so the end of acq lies inside them
     - tt / slow_cold / fast_hot
     - settle 5.46 / 16.75 / 6.22 us, ictl_m 101.96 / 93.74 / 110.48 uA, code step 0.105 /
       0.345 / 0.127%, quad Vce 0.493 / 0.267 / 0.557 V, ready 24.75 us after release at each,
       largest error while ready 0.131 / 0.345 / 0.139%; 34 to 35 minutes of CPU a record with
       eight runs sharing the eight cores
   * - ``signoff sim signoff/csf.toml noise -j 1``
     - slow_cold
     - 27.40 nV/rtHz (27.35 before); the held operating point came from Newton at once, with
       ictl_m 93.751 uA held against 93.752 uA locked; lock settle 9.50 us
   * - ``make lock-supply-order`` (vcc ramped 10 to 11 us, release at 3 us)
     - slow_cold
     - vcc_ok at 10.94 us, integrator reset ends at 14.26 us, settle 9.50 us after vcc
       (17.5 us after release), ictl_m 93.74 uA, ready 24.75 us after vcc, largest error
       while ready 0.31%
   * - LOCK_CASE=inject_pos (+100 nA into the integrator input)
     - slow_cold
     - ictl_m 96.77 uA (3.2% above the lock without it), settle 10.01 us, ready 24.75 us,
       largest error while ready 0.34%
   * - LOCK_CASE=inject_neg (-100 nA)
     - slow_cold
     - ictl_m 91.16 uA (2.7% below), settle 11.00 us, ready 24.75 us, largest error while
       ready 0.18%
   * - LOCK_CASE=clock_stop (clk_ref stopped 20 us, 8 us after ready), on commit 490168c
     - tt
     - ready falls 1.58 us after the stop, ictl_m moves at most 0.81% while ready is still high,
       the integrator is held in reset through the stop, ready rises again 24.9 us after the
       clock is back, ictl_m is within 1% 5.07 us after it and returns to -0.0004% of its value
       before the stop

The lock bench's ready costs CPU: the record runs until ready rises and then through the code
step, 43 us instead of about 31, and lock_det makes each microsecond about a third dearer (Design
failures). The held benches' lock sessions leave lock_det out (ready_det=0). The lock bench's
share of CI's CPU is to be measured again on an unloaded machine.
