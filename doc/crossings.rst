Crossings
=========

The three sign-off corners (tt, slow_cold and fast_hot) move the MOS, the passives, the
temperature and both supplies together. The crossings are the skewed cases that the
specification's ranges allow and those corners leave out. We ran the short block benches once at
each of them, outside CI: benches/dac.sp (dac7 into gm_bias), the stability bench
(benches/stability.sp, loop_cmfb.sp, loop_gm_bias.sp and loop_bias_gen.sp) and benches/startup.sp
(bias_gen). Every block works at every crossing, and every row that these benches feed is met.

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
signoff's .spiceinit. The stability bench was run
as ``python3 benches/stability.py`` with SIGNOFF_HEADER set to the case's header, SIGNOFF_NETLIST
to the tt cells netlist, SIGNOFF_DIR to the run folder and SPICE_USERINIT_DIR to the folder of
signoff's .spiceinit. The tt lines of the DAC, stability and start-up tables are the signoff tt
runs themselves, and the same method with the tt header gives exactly their figures.

The stability and start-up figures are from the circuit in which vcm is taken from bias_gen's
reference stack. The DAC figures are older, but the dac bench feeds the DAC from ideal references
and holds no bias_gen, so that change does not reach them.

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

Not run
-------

- The lock-first benches (lock, trim, noise, iip3, psrr and whole) were not run at the crossings.
  Each takes tens of minutes a corner, and this note covers the short block benches only.
- The MOS skew corners sf and fs were not run, because they are not among the crossings named
  for this check.
- The crossings are not rows. The locked limits file knows only tt, slow_cold and fast_hot, so
  the cases are listed here instead.
