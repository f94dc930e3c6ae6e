Crossings
=========

The three sign-off corners (tt, slow_cold and fast_hot) move the MOS, the passives, the
temperature and both supplies together. The crossings are the skewed cases that the
specification's ranges allow and those corners leave out. We ran the short block benches once at
each of them, outside CI: benches/dac.sp (dac7 into gm_bias), the stability bench
(benches/stability.sp, loop_cmfb.sp, loop_gm_bias.sp and loop_bias_gen.sp), benches/startup.sp
(bias_gen), and one plain deck for each block that otherwise has only lock-first benches
(benches/gm_cell.sp, level_shift.sp, phase_det.sp and slave_ac.sp). lock_det's range is checked
by benches/lock_range.sp at these and five more cases. The blocks that these benches hold are
bias_gen, ref_driver, biquad_master, lpf5 with its gm_cell, node_load, gm_bias and idle_det,
phase_det, loop_int, vi_conv, dac7, level_shift and the range check of lock_det. Each of them
works at every crossing, and every row that these benches feed is met. vcc_det, lock_det's slope
comparators and missing-clock detection, and the logic were not run at the crossings.

Cases
-----

==============  =====  =============  =====  ======  =====  ======
Case            MOS    res, cap, hbt  dio    Temp    vdd    vddd
==============  =====  =============  =====  ======  =====  ======
ss_cold_3v6     ss     wcs            ss     -20 C   3.6 V  1.08 V
ff_hot_3v0      ff     bcs            ff     85 C    3.0 V  1.32 V
ff_wcs          ff     wcs            ff     27 C    3.3 V  1.2 V
ss_bcs          ss     bcs            ss     27 C    3.3 V  1.2 V
==============  =====  =============  =====  ======  =====  ======

Slow and cold at 3.0 V and fast and hot at 3.6 V are slow_cold and fast_hot themselves, so the
first two cases keep those corners' models and logic supply and move only vdd to the other end
of its range. In the two cases of passives against transistors, hbt follows the passives and the
diodes follow the MOS, as signoff does for its corners. They run at 27 C and 3.3 V. No
temperature is clearly worse for them, and the temperature extremes already come with both MOS
corners in the first two cases. loop_bias_gen.sp sweeps vcc over 3.0 V, the case's vdd and 3.6 V
inside the deck, so its figures cover both supply ends in every case.

Runs
----

Every figure below is from the schematic. Each comes from a hand run of the named bench at the
named case with the tt netlist. The tt netlists, decks and header are the ones that
``signoff sim signoff/csf.toml BENCH --corner tt`` writes (with ``--samples 0`` for every bench
but the DAC), and each hand run replaces only the model sections, the seed, the temperature and
the vdd and vddd parameters. The plain decks were run with ngspice in their own folder beside
signoff's .spiceinit. The stability bench was run as ``python3 benches/stability.py`` with
SIGNOFF_HEADER set to the case's header, SIGNOFF_NETLIST to the tt cells netlist, SIGNOFF_DIR to
the run folder and SPICE_USERINIT_DIR to the folder of signoff's .spiceinit. The tt lines of the DAC, stability and start-up tables are the signoff tt
runs themselves, and the same method with the tt header gives exactly their figures.

The stability and start-up figures are from the circuit in which vcm is taken from bias_gen's
reference stack. The DAC figures are older, but the dac bench feeds the DAC from ideal references
and holds no bias_gen, so that change does not reach them.

The four block decks are not benches of signoff/csf.toml, so signoff writes no run folder for
them. Each was run by hand as signoff runs a plain deck: its title line, the case's header, the
tt cells netlist of the stability run (every leaf cell that the decks use except level_shift)
and the deck's body with its includes in place. level_shift is in none of the short benches'
netlists, so its runs took the subcircuit from ip/level_shift.sp. The tt lines of these four
tables come from the same hand run with signoff's tt header (equal but for its comment line).
These runs, like the stability and start-up runs, used seed 1 and no mismatch.

Note that signoff writes ``.param vdd`` and ``.param vddd`` a second time at the end of a plain
deck, after ``.endc``, and ngspice keeps the last value. A hand run that changes only the header
therefore runs at the tt supplies. These lines were changed too.

DAC (benches/dac.sp)
~~~~~~~~~~~~~~~~~~~~

The dac_monotonic row asks for at least 0.5 LSB over 10 mismatch samples. Each case ran
samples 1 to 10 (seeds 1 to 10, the mismatch sections of its corner libraries).

==============  =====================  ===============  =================  ====
Case            step_min_lsb, worst    all 10 samples   ictl_s, code 127   Met
==============  =====================  ===============  =================  ====
tt              0.8887 (seed 10)       0.889 to 0.953   201.8 to 202.2 uA  yes
ss_cold_3v6     0.8901 (seed 10)       0.890 to 0.953   201.8 to 202.1 uA  yes
ff_hot_3v0      0.8887 (seed 10)       0.889 to 0.957   201.8 to 202.2 uA  yes
ff_wcs          0.8908 (seed 10)       0.891 to 0.954   201.8 to 202.2 uA  yes
ss_bcs          0.8871 (seed 10)       0.887 to 0.955   201.8 to 202.2 uA  yes
==============  =====================  ===============  =================  ====

The worst step moves by 0.002 LSB or less from tt, and the same sample is the worst in every
case, so mismatch sets it and the crossing does not. The bench feeds the DAC references from
ideal current sources, so this covers the DAC and its gm_bias load only. The reference spread
from vi_conv is a matter for the trim and lock benches.

Stability (benches/stability.py)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pm_cmfb, pm_integrator and pm_vi rows ask for at least 60 degrees. pm_cmfb is the worst of
the slave and master common-mode loops at both code ends and the LO common-mode loop of
ref_driver. The gm_bias margin and the impedance of vcm are printed figures with no row.

==============  =======  ==========  =============  =====  =======  =========  =========  ====
Case            pm_cmfb  slave and   pm_integrator  pm_vi  gm_bias  vcm at     vcm at     Met
                         master cm                                  1 kHz      1 MHz
==============  =======  ==========  =============  =====  =======  =========  =========  ====
tt              68.4     77.2        90.0           83.7   87.4     17.5 kohm  16.8 kohm  yes
ss_cold_3v6     70.2     77.6        89.8           84.3   92.3     19.1 kohm  18.0 kohm  yes
ff_hot_3v0      66.2     76.7        90.6           83.0   80.6     16.0 kohm  15.5 kohm  yes
ff_wcs          70.0     77.5        89.8           84.1   88.8     19.3 kohm  18.1 kohm  yes
ss_bcs          66.5     76.7        90.5           83.2   86.2     15.8 kohm  15.3 kohm  yes
==============  =======  ==========  =============  =====  =======  =========  =========  ====

All margins are in degrees. pm_cmfb is set by the LO common-mode loop of ref_driver in every
case. Its margin follows the capacitor corner rather than the MOS corner (66.2 and 66.5 degrees
with bcs, 70.0 and 70.2 with wcs), because the 1.5 pF on sqc sets its crossover. The lowest
gm_bias margin is that of the slave at 20 uA in ff_hot_3v0 (80.6 degrees, crossover 41 MHz).
The vcm impedance is the largest over the three supplies of the loop_bias_gen.sp sweep. It
follows the rppd corner of the stack's resistor, from 15.8 kohm with bcs to 19.3 kohm with wcs at
1 kHz. The bias_gen core keeps its positive-feedback return ratio at -9.6 dB or less at every
supply of the sweep, so it has no crossover, and its start-up branch leaks 1.6 pA or less once
started.

Start-up (benches/startup.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The startup row asks for the bleed current at 95% of its final value within 5 us of power-down
release. The final bleed current and both vcm levels are printed figures.

==============  ========  ==========  ========  ==================  ====
Case            start_us  ibleed      vcm       vcm in power-down   Met
==============  ========  ==========  ========  ==================  ====
tt              0.394     9.91 uA     2.094 V   1.6456 V            yes
ss_cold_3v6     0.351     7.60 uA     2.100 V   1.7938 V            yes
ff_hot_3v0      0.427     13.11 uA    2.087 V   1.4954 V            yes
ff_wcs          0.387     9.01 uA     2.103 V   1.6471 V            yes
ss_bcs          0.398     11.00 uA    2.087 V   1.6406 V            yes
==============  ========  ==========  ========  ==================  ====

bias_gen starts within 0.43 us in every case. In power-down, vcm sits 9.4 mV below vcc/2 in
ss_bcs, against 4.3 to 4.7 mV at the sign-off corners. The cause is the known mismatch of the
divider's switches. With ss MOS the PMOS switch drops 36.7 mV and the NMOS switch 18.0 mV, and
the lower rhigh sheet resistance of bcs (1020 against 1360 ohm/sq) makes those drops a larger
part of the divider. The offset is 0.6% of vcc/2. It is listed here and not mended, because no
single switch width centres vcc/2 at both MOS corners.

gm_cell (benches/gm_cell.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One cell is biased by the slave's gm_bias from an ideal control current of 20 uA and 200 uA
(about codes 0 and 126), with its outputs held at vcm and its input swept differentially about vcm.
gm is the slope of the differential output current at zero input. The linear range is the peak
differential input at which the output current falls 1% short of gm times the input.

==============  ==========  ==========  =====  ===============  ===============  =====
Case            gm, 20 uA   gm, 200 uA  ratio  linear, 20 uA    linear, 200 uA   Works
==============  ==========  ==========  =====  ===============  ===============  =====
tt              120.6 uS    1190 uS     9.87   80.2 mV          77.1 mV          yes
ss_cold_3v6     143.9 uS    1412 uS     9.81   67.1 mV          63.1 mV          yes
ff_hot_3v0      100.3 uS    993 uS      9.90   96.8 mV          94.2 mV          yes
ff_wcs          120.2 uS    1185 uS     9.86   80.2 mV          76.3 mV          yes
ss_bcs          120.9 uS    1195 uS     9.88   80.3 mV          77.8 mV          yes
==============  ==========  ==========  =====  ===============  ===============  =====

We count the cell as working when gm follows the control current (a ratio between 9 and 11 for
the tenfold current) and the linear range differs from tt only by the temperature. Both gm over
the tail current and the linear range of a diode-degenerated pair scale with the thermal voltage,
and the two cases at 27 C read within 1% of tt. At -20 C gm rises by 19% and the linear range
falls to 63 mV, close to what 253 K against 300 K predicts, and slow_cold has the same
temperature. The tuning loop takes up the change in gm.

level_shift (benches/level_shift.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shifter is driven through a kit sg13g2_buf_1 on vddd, as from the logic, with out loaded by
0.3 pF (an estimate of the pdn tree) and outb by 20 fF. Its input steps up and back down at
vddd 1.08 V, the case's vddd and 1.32 V, inside the deck. It switches when both outputs settle
within 10% of vcc of their rails each way. The levels are the worst over the three supplies, and
the delays run from the input at vddd/2 to out at vcc/2.

==============  ==============  ===========  ==========  ==========  ==========  =====
Case            vddd settings   out and      out and     delay,      delay,      Works
                switched        outb high    outb low    rising      falling
==============  ==============  ===========  ==========  ==========  ==========  =====
tt              3 of 3          3.300 V      below 1 uV  1.94 ns     4.13 ns     yes
ss_cold_3v6     3 of 3          3.600 V      below 1 uV  2.20 ns     4.51 ns     yes
ff_hot_3v0      3 of 3          3.000 V      below 1 uV  1.90 ns     4.42 ns     yes
ff_wcs          3 of 3          3.300 V      below 1 uV  1.60 ns     3.62 ns     yes
ss_bcs          3 of 3          3.300 V      below 1 uV  2.41 ns     4.86 ns     yes
==============  ==============  ===========  ==========  ==========  ==========  =====

ss_cold_3v6 puts ss devices at -20 C with 1.08 V of gate drive against a PMOS latch at 3.6 V,
and the shifter still switches there within 4.6 ns.

phase_det (benches/phase_det.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_gen gives vcm and the detector's bias (ib2), as in the macro. The LO is an ideal 2 MHz
square of 300 mV differential about vcm with 5 ns edges, and the signal port gets an ideal 25 mV
peak differential sine, as from the master's low-pass output. The outputs are held at vdd - 1 V,
the integrator's input level. The output is the DC current sunk at ioutp less that at ioutn,
averaged over four periods after 2 us, at four phases of the signal against the LO's fundamental.
The loop locks where the signal lags by 90 degrees. The gain is the slope between -100 and -80
degrees, the null is where the current crosses zero, and the largest Vce is taken over every
npn13G2 of the cell in all four runs.

==============  ==========  ============  =================  ===========  ========  =====
Case            in phase    at -90 deg    gain at -90 deg    null, from   Vce max   Works
                                                             -90 deg
==============  ==========  ============  =================  ===========  ========  =====
tt              1.009 uA    -1.6 nA       1.003 uA/rad       +0.09 deg    0.853 V   yes
ss_cold_3v6     0.921 uA    -1.8 nA       0.915 uA/rad       +0.11 deg    0.915 V   yes
ff_hot_3v0      1.111 uA    -1.0 nA       1.105 uA/rad       +0.05 deg    0.776 V   yes
ff_wcs          0.915 uA    -1.4 nA       0.910 uA/rad       +0.12 deg    0.859 V   yes
ss_bcs          1.121 uA    -2.0 nA       1.114 uA/rad       +0.07 deg    0.850 V   yes
==============  ==========  ============  =================  ===========  ========  =====

We count the detector as working when its gain near quadrature has the sign of tt, its null lies
within 1 degree of quadrature and no npn13G2 sees more than the specification's 1.5 V. The gain
moves by -9% to +11% with the rppd corner of the 21 kohm degeneration and with the bias current
of bias_gen, and the tuning loop's crossover moves with it.

Slave (benches/slave_ac.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

lpf5 is driven from the VGA's 200 ohm per side and loaded by the ADC's 2 pF per side, with vcm
from bias_gen and an ideal control current of 20, 100.24 and 200.5 uA (the dac bench's codes 0,
56 and 126 at tt). Gain runs from the VGA's source to the ADC input, and the passband gain is
read at 100 kHz.

==============  ============  ============  ============  ==============  ========  =====
Case            f3db, 20 uA   f3db,         f3db,         ratio, 200.5    gain      Works
                              100.24 uA     200.5 uA      to 20 uA
==============  ============  ============  ============  ==============  ========  =====
tt              4.003 MHz     19.96 MHz     39.65 MHz     9.90            -6.41 dB  yes
ss_cold_3v6     4.329 MHz     21.55 MHz     42.67 MHz     9.86            -6.03 dB  yes
ff_hot_3v0      3.708 MHz     18.51 MHz     36.82 MHz     9.93            -6.86 dB  yes
ff_wcs          3.611 MHz     18.02 MHz     35.75 MHz     9.90            -6.07 dB  yes
ss_bcs          4.476 MHz     22.32 MHz     44.40 MHz     9.92            -6.84 dB  yes
==============  ============  ============  ============  ==============  ========  =====

In every case and at every current the gain never rises above its 100 kHz value, so the
response has no peaking. We count the slave as working when it keeps that shape, its cutoff follows the control current
and the cutoff at a fixed current stays inside the trim's reach of ±20% from tt. At 100.24 uA
it moves from -9.7% (ff_wcs) to +11.8% (ss_bcs), with gm over temperature and with the
capacitor corner. The tuning loop removes that spread, since the master is built from the same
cells. The passband gain follows the rppd corner of the input attenuator against the VGA's
200 ohm. In ss_bcs one Newton attempt of the operating point reported a singular matrix at the
gm_bias compensation resistor, and the next gmin stepping converged.

lock_det range (benches/lock_range.sp)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lock_det holds ready down while vint lies outside its two range edges, so the edges must bracket
the vint at which the loop locks and still lie inside the range that the integrator's output
reaches. The deck feeds vint from a bench source into bias_gen, vi_conv, the schematic master
with its phase detector load, and lock_det, connected as in csf_top. It sweeps vint from 0 to
2.8 V in 10 mV steps and reads each edge where below_lo or below_hi crosses vcc/2. It bisects
vint for the point where the master's output lags its input by 90 degrees at 2 MHz, which is
where the loop nulls its phase detector. An open-loop loop_int, its detector currents unbalanced
either way, gives the lowest and highest vint. Unlike the other decks of this note, it runs in
signoff/crossings.toml (``make test``) at the three sign-off corners and at nine cases, with
four rows:

=====================  ======================================================  =======
Row                    Figure                                                  Limit
=====================  ======================================================  =======
lock_range_floor       locked vint less the lower edge                         0.15 V
lock_range_top         upper edge less the locked vint                         0.15 V
lock_range_inside      lower edge less the lowest vint                         0.15 V
lock_range_below_rail  highest vint less the upper edge                        0.15 V
=====================  ======================================================  =======

The estimate reads 2 to 9 mV below the lock bench's locked vint at the sign-off corners (0.988
against 0.996 V at tt, 1.117 against 1.119 V at slow_cold and 0.818 against 0.827 V at
fast_hot). Lock records of csf_top with the extracted master, run outside the project's benches
and not kept in the repository, read 1.373 V (ff, wcs, hbt bcs), 1.703 V (ss, wcs, 85 C, 3.6 V)
and 1.713 V (the same at 3.0 V). They lie 44 to 54 mV above the estimate, which fits the
extracted master's 2% of plate capacitance. The loop's lock offset of -1.4 to +0.7% of f0
over mismatch samples (psrr.master_err_pct) is -25 to +12 mV of vint near 100 uA and -35 to
+17 mV at 140 uA. An edge's mismatch is below 10 mV sigma, and the ripple on vint a few mV. We
hold each margin to 0.15 V, against about 0.13 V for these together.

The five extra cases are those where the locked vint is at its highest (wcs, 85 C) or lowest
(bcs, -20 C), and ff_wcs with the hbt corner at bcs. In the lock records above ready never rose
at ss, wcs, 85 C at either supply, nor at ff, wcs, 27 C with hbt bcs:

==============  =====  =============  =====  ======  =====  ======
Case            MOS    res, cap, hbt  dio    Temp    vdd    vddd
==============  =====  =============  =====  ======  =====  ======
ss_hot_3v0      ss     wcs            ss     85 C    3.0 V  1.08 V
ss_hot_3v6      ss     wcs            ss     85 C    3.6 V  1.32 V
ss_bcs_cold     ss     bcs            ss     -20 C   3.0 V  1.08 V
ff_bcs_cold     ff     bcs            ff     -20 C   3.6 V  1.32 V
ff_wcs_hbt_bcs  ff     wcs, wcs, bcs  ff     27 C    3.3 V  1.2 V
==============  =====  =============  =====  ======  =====  ======

The first cut of the range check took its lower edge at one NMOS threshold and its upper edge at
two. At both wcs, 85 C cases and at ff_wcs the loop locks above the upper edge, and at both bcs,
-20 C cases below the lower one, so ready never rises there. At ss_bcs the lower margin is
0.048 V:

==============  ===========  ===============  ================  ====
Case            Locked vint  Edges            Margins, low and  Met
                                              high
==============  ===========  ===============  ================  ====
tt              0.988 V      0.569, 1.394 V   0.419, 0.406 V    yes
slow_cold       1.117 V      0.644, 1.530 V   0.473, 0.413 V    yes
fast_hot        0.818 V      0.484, 1.252 V   0.334, 0.433 V    yes
ss_cold_3v6     1.104 V      0.650, 1.547 V   0.454, 0.442 V    yes
ff_hot_3v0      0.832 V      0.475, 1.223 V   0.356, 0.392 V    yes
ff_wcs          1.341 V      0.514, 1.263 V   0.827, -0.078 V   no
ff_wcs_hbt_bcs  1.329 V      0.514, 1.263 V   0.815, -0.066 V   no
ss_bcs          0.672 V      0.625, 1.528 V   0.048, 0.856 V    no
ss_hot_3v0      1.663 V      0.542, 1.376 V   1.121, -0.287 V   no
ss_hot_3v6      1.649 V      0.552, 1.403 V   1.097, -0.247 V   no
ss_bcs_cold     0.557 V      0.660, 1.570 V   -0.103, 1.013 V   no
ff_bcs_cold     0.540 V      0.574, 1.372 V   -0.034, 0.832 V   no
==============  ===========  ===============  ================  ====

These are from ``signoff sim signoff/crossings.toml lock_range -j 3`` on commit 8a0f7db
(schematic, nominal models, no mismatch). The present check takes its lower edge from a rhigh ratio of
its bias and its upper edge at vcc less one PMOS Vsg (Design failures). Every figure is in volts:

==============  =======  ==============  ==============  ==============  ==============  ====
Case            Lock     Edges           Margins         vint reaches    Margins         Met
                                                                         inside
==============  =======  ==============  ==============  ==============  ==============  ====
tt              0.988    0.265, 2.405    0.723, 1.417    0.030, 3.217    0.235, 0.812    yes
slow_cold       1.117    0.225, 2.072    0.892, 0.955    0.025, 2.925    0.200, 0.853    yes
fast_hot        0.818    0.295, 2.716    0.523, 1.898    0.037, 3.505    0.259, 0.789    yes
ss_cold_3v6     1.104    0.285, 2.644    0.819, 1.540    0.024, 3.521    0.261, 0.877    yes
ff_hot_3v0      0.832    0.235, 2.158    0.597, 1.327    0.038, 2.906    0.197, 0.748    yes
ff_wcs          1.341    0.275, 2.483    1.066, 1.142    0.027, 3.217    0.248, 0.734    yes
ff_wcs_hbt_bcs  1.329    0.275, 2.483    1.054, 1.154    0.027, 3.217    0.248, 0.734    yes
ss_bcs          0.672    0.255, 2.315    0.417, 1.643    0.032, 3.217    0.223, 0.902    yes
ss_hot_3v0      1.663    0.235, 2.128    1.428, 0.465    0.036, 2.904    0.199, 0.776    yes
ss_hot_3v6      1.649    0.295, 2.692    1.354, 1.043    0.035, 3.501    0.260, 0.809    yes
ss_bcs_cold     0.557    0.225, 2.019    0.332, 1.462    0.027, 2.929    0.198, 0.910    yes
ff_bcs_cold     0.540    0.295, 2.692    0.245, 2.151    0.025, 3.529    0.270, 0.838    yes
==============  =======  ==============  ==============  ==============  ==============  ====

These are from the same command on commit c790817. The lower edge reads to the 10 mV step of
the sweep, since it switches within one step. The smallest margins are 0.245 V below the lock
(ff_bcs_cold), 0.465 V above it (ss_hot_3v0, about 0.41 V with the extracted master) and 0.197 V
above the integrator's floor (ff_hot_3v0). vi_conv's slope falls to half its value at 1 V at
1.78 to 2.41 V of vint, 0.24 to 0.37 V below the upper edge, so ictl_m has stopped rising before
vint reaches it. At ss_hot_3v0 that point lies only 0.16 V above the lock (1.822 V).

Not run
-------

- The lock-first benches (lock, trim, noise, iip3, psrr and whole) were not run at the crossings.
  Each takes tens of minutes a corner. The four block decks stand in for them at the block level,
  so the loop's lock, the cutoff after trim, noise, IIP3 and PSRR at the crossings are not known.
- The four block decks were run at tt and at the four crossings only. They are not benches of
  signoff/csf.toml, so CI does not run them, and they were not run at slow_cold or fast_hot.
- The dac bench was not rerun after the change to bias_gen, because it holds no bias_gen.
- No mismatch sample was run at the crossings except by the dac bench. Every other run used seed 1
  and the corner models alone.
- The MOS skew corners sf and fs were not run, because they are not among the crossings named
  for this check.
- The crossings are not rows, except lock_det's range. The locked limits file knows only tt,
  slow_cold and fast_hot, so the other cases are listed here instead.
- lock_det's range was not run with mismatch, and not at the other combinations of MOS,
  passives, temperature and supply. The lock bench was not run at its new cases.
