CPU ledger
==========

We keep the runs and minutes of a sign-off against 60 minutes on 8 cores (the aim is 30). Every
figure here is the user time of one single-thread ngspice run on this machine, on the schematic,
unless it says otherwise.

Levers
------

- The lock record pauses every eight reference periods and ends once two eight-period averages of
  ictl_m agree within 0.1%. At tt it now ends 20 us after release instead of 42 us.
- The lock sessions of trim, noise, iip3 and psrr leave the slave and the DAC out (csf_top's
  slave=0). The lock bench keeps them for code_change.
- A lock session is run once a sign-off. Its record is kept in build/lock_sessions under the hash
  of its deck, its cells (comment lines aside) and its logic image, with the stamps of the model
  files and of ngspice, and a later run of the same deck takes that record, or waits for it under
  a file lock while another run makes it. noise and iip3 take the nominal session that trim
  makes at each corner, and psrr takes the room sessions of trim's five tt samples, so 11 of the
  34 sessions of the held benches are not run again. A header line that already holds the
  temperature or supply asked for stays as written, so that trim's corner sessions read byte for
  byte as iip3's. In the clean-clone CI run of commit 8a5b78c the first runs of the sessions taken
  took 68 minutes between them (the spans of their records, eight runs on eight cores).
- dac7 and vi_conv hold one multi-finger MOS and one rppd a weight instead of repeated units
  (from 638 and 387 instances to 120 and 57 lines).
- The lock sessions of the held benches also leave out the DAC's code lines, whose stdcell
  buffers and level shifters drive nothing there (csf_ctrl's code_lines=0). They made up 187 of
  the session's 672 MOS and resistor instances, and device evaluation takes three quarters of the
  CPU of a record (.option acct on a 4 us record at tt: 20.9 s of 27.4 s loading).
- The lock sessions run at the usual truncation tolerance (xtrtol 7), which moved ictl_m by
  0.005% at each corner. The lock bench keeps trtol 1 for its settle figure.
- The held sessions run Newton with gmin 1e-10, gmin stepping and source stepping, and never
  ngspice's transient op, which took 5 to 14 minutes of CPU each time it failed. Where Newton
  fails, the second attempt starts it from the end state of a 4 us power-up transient. A
  session stops at its first failed operating point, and the next attempt takes only the runs
  that have no record.
- The held operating points converge at the first attempt since vcm comes from bias_gen's
  reference stack, so a held session no longer pays for failed searches and a power-up
  transient.
- The trim bench sets each code of a sweep by alterparam and checks ictl_m once a session, so
  each AC run costs one operating point.
- The whole bench solves with KLU, which took its record at tt from 44 to 31 minutes of CPU. At
  the three corners fc20 moved by 0.015% at most, vce_max by 0.02 mV and supply_ma not at all
  (KLU runs against the clean-clone CI run of commit f732a30), and a record that KLU stops is
  made again with the sparse solver. Everything else keeps the sparse solver. The held
  operating points came out as NaN with KLU, and the lock bench's settle and code step figures,
  each the extreme of single time points, moved with it (settle 7.75 against 15.75 us at tt),
  though its record took 28 minutes against 38.

Measured runs
-------------

.. list-table::
   :header-rows: 1

   * - run
     - time
     - note
   * - lock session of a held bench, tt / slow_cold / fast_hot, trtol 1
     - 4.8 / 8.4 / 6.5 min
     - nominal, slave and DAC out, code lines in; ends at 23 / 39 / 31 us
   * - the same at trtol 7
     - 3.4 / 5.6 / 4.5 min
     - ictl_m moved by 0.005% at each corner
   * - lock session, tt, trtol 1, code lines out
     - 3.5 min
     - wall time with 8 runs on 8 cores, against 4.8 min with them in; ictl_m unchanged
   * - held psrr session, tt sample 1
     - 163 / 42 / 45 s
     - lock nodesets / none / gmin 1e-10; an operating point and two AC runs
   * - failed held operating point
     - 6 to 15 min
     - through dynamic and true gmin stepping, source stepping and a transient op
   * - dac bench, all 128 codes in one transient, tt
     - 7 s
     - 26 s before the DAC weights were merged
   * - dac bench, tt sample 1, segments turning off in about 100 ns (commit 22cf573)
     - 19.4 s
     - 12.4 s for the same deck with the dac7 of before, both while seven other runs shared the
       machine
   * - stability bench (four decks), tt
     - 94 s
     - loop_cmfb.sp takes about 70 s of it
   * - lock_range bench (signoff/crossings.toml), 12 cases
     - 19.7 min
     - 98 s a case on average, three runs at once beside other workers' runs (commit c790817);
       a DC sweep of vint, two operating points and 12 single-point AC runs a case
   * - lock bench, tt, 5 ns step limit, trtol 7
     - 7.6 min
     - 45 us record: lock (ends at 23 us), 2% reference step, code step
   * - lock bench, tt, 5 ns step limit, trtol 1
     - 11.1 min
     - the same record; settle, ictl_m and the reference step agree to 0.01%
   * - lock bench, fast_hot, 5 ns step limit, trtol 1
     - 12.6 min
     - 55 us record, lock ends at 31 us; with trtol 7 it stops at 5.0 us
   * - lock bench, tt, 2 ns step limit, trtol 7
     - 6.7 min
     - 35 us record without the reference step (first cut of the bench)
   * - held operating point, trim bench at fast_hot, room lock, nominal
     - 50 s
     - with the lock's nodesets; without them it failed after gmin and source stepping
   * - lock session, trim bench at tt (room lock), slave and DAC left out
     - about 8 min
     - read from ps while 13 runs shared 8 cores; the loop settles at 4.6 us, and the record
       ends at 23 us, once two eight-period averages agree within 0.1%
   * - whole bench, tt, 2 ns step limit, trtol 7
     - 7 min
     - 36 us record, every npn13G2 probed
   * - whole bench, tt, output node scaled down by 2
     - 18.5 min
     - signoff sim alone, nominal, while other jobs shared the machine
   * - whole bench, tt, sparse solver / KLU (commit 78ddfd7)
     - 43.6 / 31.2 min
     - signoff sim of whole at tt, wall time with up to four runs on the machine; the figures
       agree to the printed digit but fc20, 21.0652 against 21.0655 MHz
   * - whole bench with KLU, slow_cold / fast_hot (commit 78ddfd7)
     - 27.7 / 35.9 min
     - fc20 20.8014 and 21.3301 MHz against 20.8004 and 21.3334 with the sparse solver
   * - whole bench, tt and fast_hot, xtrtol 7
     - over 30 min
     - fc20 read 20.68 and 20.90 MHz against 21.07 and 21.33 at trtol 1, so whole keeps trtol 1
   * - whole bench, tt, 5 ns step limit
     - over 44 min
     - stopped by hand, so the 2 ns limit does not set the cost of the record
   * - lock bench, tt, sparse solver / KLU (commit 78ddfd7)
     - 37.9 / 27.9 min
     - settle 15.75 against 7.75 us and code_step_pct 0.197 against 0.212%, so the lock bench
       keeps the sparse solver
   * - noise bench, fast_hot, nominal
     - 43.0 min
     - the held operating point failed from the nodesets and passed on the gmin retry
   * - iip3 bench, slow_cold, nominal
     - 30.4 min
     - lock and one held session with four tone levels
   * - psrr lock session, slow_cold sample 5, slave and DAC out
     - 13.2 min
     - locks at the 11th check, 44 us after release
   * - psrr lock session, slow_cold sample 1, slave and DAC out
     - 15.1 min
     - locks at the 13th check, 52 us after release; 27.1 min for the same deck run on to 96 us
   * - lock session, trim bench at tt (room lock), vcm from the reference stack, 5 ns limit
     - 144 s
     - settle 4.598 us, ictl_m 102.798 uA; a 10 ns limit took 133 s and moved ictl_m to
       103.12 uA (0.3%), and a 20 ns limit stopped the record early, so the limit stays at 5 ns
       (hand runs of the session's deck while other jobs shared the machine)
   * - held session, trim bench at tt, one AC point of the corner sweep
     - 13 s
     - alterparam, reset and a fresh operating point; the whole trim run at tt took 6.6 minutes
       of wall time, lock included (signoff sim of trim at tt, five samples beside it)
   * - signoff run signoff/master_core.toml -j 2, after make clean and make
     - 34 s CPU, 23 s wall
     - DRC 17 s, LVS and extraction 4 s each, master_f0 at three corners 15 s; before the deck
       used KLU, the operating point of the extracted netlist alone took 4 to 8 minutes

One clean-clone run of .ci/run at commit 0040a47 (empty HOME, shared beside it) took 104 minutes
of wall time and 669 minutes of CPU on 8 cores, over the 60 minute aim and under CI's 120. It
ended SIGNOFF FAIL, because its pending list predated the run; the list was then set from it.

A clean-clone run of .ci/run at commit 1be8d20 (empty HOME, shared beside it) was stopped after
about 120 minutes of wall time, with trim, noise and iip3 done or timed out, psrr and whole part
way and stability, dac, startup and the fault not started. Its held operating points took 2 to
29 minutes of CPU each, and a fast_hot trim sample ran out of its 80 minutes in the corner sweep
with the retry. The held sessions, not the lock records, now set the length of a sign-off.

A sign-off holds about 70 lock records (trim 33, psrr 21, lock, noise, iip3 and whole 3 each)
and the held sessions after them.

A clean-clone run of .ci/run at commit 6084193 (empty HOME, shared beside it) took 114 minutes of
wall time and 825 minutes of CPU on 8 cores, master_core included (under a minute). Lock sessions
took 2.5 to 5 minutes each. Most of the rest went into held operating points that failed: each
failed attempt costs 6 to 15 minutes, and 20 of the 32 runs of the held benches failed both attempts.

A clean-clone run of .ci/run at commit 55e4453 (empty HOME, shared beside it) took 91 minutes of
wall time on 8 cores, master_core included. Its held sessions ran without ngspice's transient op,
so a failed held operating point no longer took 6 to 15 minutes a search. Every trim run still
failed both attempts, and the whole bench's three records ran last, each past 26 minutes of CPU
at slow_cold and fast_hot. The CPU total of that run was not recorded.

A clean-clone run of .ci/run at commit f104b25 (empty HOME, shared beside it) took 90 minutes of
wall time and 553 minutes of CPU on 8 cores (user time of the whole run, master_core included).
Every held session converged at its first attempt, so trim ran 8 to 19 minutes a run, lock
sessions included, and a psrr sample 5 to 21 minutes. The sign-off starts its benches in the
order of the locked rows: trim, then the lock bench (37 to 45 minutes a record), iip3 (30 to 42),
noise and psrr, and the whole bench only about 53 minutes in (24 to 35 minutes a record), which
sets the end. At 553 minutes of CPU even a perfect packing would take 69 minutes on 8 cores, so
the 60-minute aim needs less CPU in the lock, iip3 and whole records, not a better order.

A clean-clone run of .ci/run at commit eb594e7 (empty HOME, shared beside it, measured by
``/usr/bin/time -v bash .ci/run``) took 108.5 minutes of wall time and 575.5 minutes of CPU
(34,414.7 s user and 114.8 s system) on 8 cores. Two single-thread lock records of another
worktree ran beside it for about 80 minutes, so the wall time is longer than an unloaded
machine would give, while the CPU total is CI's own. At 575 minutes even a perfect packing
takes 72 minutes on 8 cores, so the 60-minute limit and the 200-minute CPU budget for a
2-core machine are both missed. The run folders' spans, with the machine fully loaded, give
each bench's share:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, summed over its runs
     - what sets it
   * - psrr
     - 18
     - 185
     - one lock session (slave and DAC out, trtol 7) and one held session a sample, 6 to 16
       minutes each; two fast_hot samples ran their lock again at trtol 1 after a stop
   * - lock
     - 3
     - 136
     - 44 to 46 minutes a record, which runs at trtol 1 with lock_det until ready rises and
       then through the code step
   * - whole
     - 3
     - 118
     - 34 to 43 minutes a record; the last to start, so it also sets the end of the run
   * - trim
     - 8
     - 110
     - a room lock, a corner lock and the AC sweeps; 24 to 25 minutes at slow_cold and fast_hot
   * - iip3
     - 3
     - 59
     - one lock and one held two-tone session at -30 dBVrms
   * - noise, vce_peak, stability
     - 3, 6, 3
     - 24, 24, 8
     -

Taking the lock bench to trtol 7 and ending its record at ready, the two levers left inside
the present benches, would save perhaps 60 minutes. The psrr samples, the whole records and
the trim runs each need a lock of their own, so a sign-off near 200 minutes needs the
behavioural model for the records that are too long for CI, as planned with it.

A second clean-clone run, of commit e75f34f after the LO level shift and the vce_peak repair,
took 103.0 minutes of wall time and 536.8 minutes of CPU (32,102.2 s user and 105.6 s system)
on 8 cores and ended SIGNOFF OPEN with exit 0. For most of it other runs shared the machine
(``make iip3-levels``, three runs for about an hour, and two whole records at the supply
crossings for about 50 minutes), so again only the CPU total is CI's own. The run folders'
spans summed to 177 minutes for psrr, 135 for lock, 128 for trim, 105 for whole, 57 for iip3,
21 for noise, 15 for vce_peak and 7 for stability, the same shares as before.

A third clean-clone run, of commit 1fa49e2 with lock_det's new range check, signoff/crossings.toml
and vce_peak's code step record, took 92.0 minutes of wall time and 583.2 minutes of CPU
(34,874.9 s user and 115.1 s system) on 8 cores and ended with exit 0, SIGNOFF PASS master_core,
SIGNOFF PASS crossings and SIGNOFF OPEN csf. No other run shared the machine, so this wall time
is CI's own. signoff/crossings.toml took 161 s of wall time for its 12 lock_range runs, and the
held sessions of every bench converged at their first attempt. The csf sign-off's spec check
took 5,295 s, and the whole bench's three records, which start last, ran about 35 minutes each
and set its end. An earlier run of commit ff1a80d, with a slower DAC turn-off, was stopped after
about 45 minutes because every trim run had fallen back to the power-up transient (Design
failures).

A fourth clean-clone run, of commit f732a30 with dac7's slower segment turn-off, took 107.7
minutes of wall time and 669.5 minutes of CPU (40,041.6 s user and 125.9 s system) on 8 cores
and ended with exit 0, SIGNOFF PASS master_core, SIGNOFF PASS crossings and SIGNOFF OPEN csf.
No other run shared the machine. The csf spec check took 6,204 s against 5,295 s. dac7's 44
added MOS make each time point of a csf_top record with the slave about 16% dearer (an 8 us
lock-bench record at tt took 425 s against 367 s for the same number of points, hand runs),
and the three whole records, which start last and set the end, ran about 50 minutes each. Every
held session converged at its first attempt; one psrr lock session (fast_hot sample 1) stopped
at the usual truncation tolerance and was run again at trtol 1, as sample 4 was before.

A fifth clean-clone run, of commit 9c87bc1 with lock sessions run once a sign-off and the whole
bench on KLU, took 71.2 minutes of wall time and 468.1 minutes of CPU (27,985.0 s user and
103.3 s system) on 8 cores and ended with exit 0, SIGNOFF PASS master_core, SIGNOFF PASS
crossings and SIGNOFF OPEN csf. Its figures are those that the README gave from the fourth
run, but fc20, which moved in its fourth digit with KLU (21.0655 and 20.8014 against 21.0652
and 20.8004 MHz), and the shortest psrr settle at slow_cold, which reads 7.06 us (sample 6)
where the README still gave 8.25 us from the run of commit e75f34f. No other run
shared the machine. The csf spec check took 4,082 s. Nine held sessions were taken from records,
not eleven: trim's corner sessions wrote .temp -20.0 and 85.0 where iip3's read -20 and 85. The
run folders' spans summed to 103 minutes for lock, 98 for psrr, 90 for trim, 75 for whole (27,
22 and 27 minutes a record, starting about 41 minutes in), 41 for iip3, 30 for vce_peak, 7 for
dac, 6 for stability and 3 for noise. This run and the next were made after the machine was
started again, and it reads faster than before: the whole record at tt alone took 25.6 minutes
of CPU (signoff sim of whole at tt, with the fifth run's deck to the byte), against 31.2
minutes for the KLU run in the table above, so part of the drop from the fourth run is the
machine's.

A sixth clean-clone run, of commit 8a5b78c, whose trim corner sessions read as iip3's, took
67.0 minutes of wall time and 437.2 minutes of CPU (26,124.8 s user and 105.7 s system) on 8
cores and ended with exit 0, SIGNOFF PASS master_core, SIGNOFF PASS crossings and SIGNOFF OPEN
csf, with every figure that the benches printed equal to the fifth run's. No other run shared
the machine. Eleven held sessions were taken from records. The csf spec check took 3,798 s.
The whole records started 41 to 43 minutes in and took 24, 19 and 23 minutes at tt, slow_cold
and fast_hot, so they still set the end. The run folders' spans summed to 107 minutes for
trim, 96 for lock, 85 for psrr, 66 for whole, 31 for iip3, 23 for vce_peak, 6 for dac, 5 for
stability and 3 for noise; iip3's and noise's spans hold their waits for trim's sessions.

A seventh clean-clone run, of commit 1c8978a, which differs from 8a5b78c only in documents and
in the reasons of two signoff/pending rows, took 72.2 minutes of wall time and 463.6 minutes of
CPU (27,704.2 s user and 113.0 s system) on 8 cores and ended with exit 0 and the same three
verdicts. Each of its 47 bench logs printed the figures of the sixth run, and 11 held sessions
were taken from records. The same work therefore took about 6% more CPU than in the sixth run,
which is the spread between runs on this machine.
