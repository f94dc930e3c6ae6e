CPU ledger
==========

We keep the runs and minutes of a sign-off against 30 minutes on 8 cores. The numbers below are
single-thread ngspice runs on this machine, measured by hand while designing.

.. list-table::
   :header-rows: 1

   * - run
     - time
     - note
   * - dac bench, all 128 codes in one transient
     - 26 s alone, 40 to 45 s on a loaded machine
     - 30 runs in a sign-off (10 samples at three corners), and as many again for the fault
   * - csf_top transient, first 4 us, reltol 1e-4, 2 ns step limit
     - 144 s
     - 3164 time points
   * - the same, 20 ns step limit
     - 88 s
     - 1537 time points
   * - the same, reltol 1e-3
     - 58 s
     - 908 time points, 14.5 s a microsecond; KLU did not help (66 s)
   * - csf_top operating point with the logic held static
     - 27 s
     - gmin stepping is needed
   * - lock record of 45 us (estimate)
     - about 11 minutes
     - from the 4 us run

A sign-off holds about 40 lock records (trim 10, psrr 18, lock, noise, iip3 and whole 3 each),
which is about 7 hours of CPU, or 55 minutes on 8 cores, before the held runs. That is well over
the 30 minute aim. The device count sets it: csf_top holds about 1400 PSP MOS devices, 378
npn13G2, 512 r3_cmc resistors and 474 cap_cmim. vi_conv (381 MOS as repeated units) and the
level shifters (15 MOS each) are the first places to cut, because the kit's MOS mismatch scales
with the device area, so a multi-finger device matches as well as repeated units there. The DAC
keeps its repeated units.

The lock transient does not complete yet (see doc/failures.rst), so no sign-off has been timed.
