Design failures
===============

Each failure met while designing is kept here with its cause and its fix. Runs named here are
hand runs of one block at one corner unless a bench is named.

Slave and master
----------------

gm_bias: Q1 above the Vce limit
  Cause: with the beta helper, Q1's collector sits at two Vbe above ground (1.48 V at tt,
  about 1.7 V at -20 C), above the 1.5 V limit.
  Fix: a diode-connected sg13_hv_nmos between iin and Q1's collectors puts Q1 at about 0.6 V.
  A first size of 20/1 um left Q1 at 0.36 V at 200 uA, so it became 40/0.5 um (0.58 to 0.63 V
  over 20 to 200 uA, tt hand run).

gm_bias: beta helper collector on vcc
  Cause: Q2's collector on vcc sees up to 2.9 V at 3.6 V. A stacked sensing npn in its collector
  (the plan's Q3) moves with vcc too and reaches 1.65 V at slow_cold.
  Fix: an sg13_hv_nmos cascode on Q2 whose gate is three Vbe above ground (Q4 stack), so Q2 sits
  near 0.7 V at both extremes. Q2's base current is returned by a 1:256 PMOS mirror (M1, M2) from
  its collector current instead of a sensing npn.

gm_bias: beta-helper loop margin
  Cause: iin had only its own capacitance, so the loop crossed at 170 to 760 MHz with 44 to 59
  degrees, and a 1% step of the control current rang by 16 to 20%. A plain 2 pF on iin still
  left 43 degrees at 200 uA, because Q2 driving up to 120 tail bases adds lag from 10 MHz up.
  Fix: 900 ohm in series with 2 pF from iin to gnd, which puts a zero near 90 MHz. The
  loop_gm_bias deck reads 78 degrees or more at every corner at both ends of the range.

gm_bias: Q2 near saturation
  Cause: M2c's gate at three Vbe, less its body-affected Vgs of about 1.1 V, left Q2 at 0.14 to
  0.28 V Vce with its collector junction forward at slow_cold and fast_hot.
  First fix: an NMOS diode over two Vbe to ground with M1 widened to 16 um. Q2 sat at 0.55 to
  0.75 V, but reached 1.7 to 1.86 V after pdn release while the control current was still zero.
  Fix: the cascode bias (NMOS diode over one npn diode) stands on vtune instead of ground. Q2
  sits at 0.62 to 0.68 V in operation and at 1.2 V with no control current.

gm_bias: base-current return overcompensated
  Cause: M2 returned 1/256 of Q2's collector current against a beta of 630 to 1000, a mirror
  error of +0.44% at 20 uA.
  Fix: M2 at 1/700 (22 um long), -0.03 to +0.04% at 20 uA.

node_load: common-mode loop with a fixed-bias pair
  Cause: the pair tails came from resistors on vcm, so at code 0 the loop had to steer nearly all
  of its current away from the loads. The node common mode rose 270 mV above vcm, and a
  common-mode current step rang with 97% overshoot (slave output node, 20 uA, tt hand run).
  Fix: the pair tails are gm_bias units on vtune, so the pair stays balanced at every code.
  The common mode now sits within 10 mV of vcm from 20 to 200 uA. This adds vtune to the
  block's pins.

node_load: common-mode loop phase margin
  Cause: with 1 um loads and 0.15 pF compensation the step overshoot was 35 to 40% at both ends
  of the range, about 40 degrees of margin.
  Fix: 0.6 um loads (a quarter of the gate capacitance) and 0.25 pF compensation from each side
  to the load gates. The overshoot is 1% at 20 and 200 uA. The noise at 1 MHz rose from 30.6 to
  31.7 nV/rtHz in the same hand run.

node_load: summed nodes collapse at start-up
  Cause: in power-down the load gate was pulled to vcc. On release the cell tails came on with
  vtune while the gate still had to fall a full threshold, so the nodes fell to 0.8 to 1.1 V and
  the doublets' base-collector junctions were forward-biased by 0.8 to 0.9 V (hand transients of
  lpf5 and biquad_master with the control current ramped in 100 ns, all corners).
  Fix: the gate rests on an eight-times diode in power-down, and standing 0.5 uA pair and node
  currents keep the loop alive. The nodes stay at 1.40 V or above and the forward bias is 0.59 V
  at most, left by gm_bias's fast turn-on.

node_load: summed nodes float after release
  Cause: nothing held them from pdn release until the control current arrived.
  Fix: the same standing currents hold each node about 0.1 V above vcm.

node_load: idle common-mode tail above 1.5 V
  Cause: with vtune at 0 the pair's source rose to vcm less a subthreshold Vgs, 1.50 V at tt and
  1.62 V at fast_hot in power-down and up to 1.76 V after release.
  Fix: an NMOS cascode with its gate at vcm over each tail, with the standing current taken at
  the tail collector. The tail stays at or below 1.29 V in every state.

node_load and gm_cell: off tails over the Vce limit in the whole bench
  Cause: the whole bench read 1.74 V at tt at xslave.xl2.xqta, and a sequence deck of the slave
  with bias_gen and an ideal control current found three states that the earlier decks missed.
  In the supply ramp vcm stays below a threshold until vcc passes about 2.5 V, so nothing held
  the common-mode tail collectors, and the channel charge of the 100 um xmka, drawn as vcm rose,
  pumped them to 1.71 V at tt and 1.98 V at fast_hot. After release the gm_cell tail collectors
  float up to the bases less two small Vbe until the control current arrives, which is about
  0.8 us in the whole bench (1.55 V at fast_hot there). After a power-down from operation gm_bias
  stops the tails within 2 ns while the loads take longer, so the summed nodes overshoot to
  2.67 V and the gm_cell tail collectors follow them (1.62 V at tt, 1.80 V at fast_hot).
  Fix: node_load's power-down divider is tapped at 3/8 of vcc (hold), with its switch moved below
  the tap so that hold rests at gnd in operation. In power-down the node_load tails are switched
  to hold, and two npn diodes clamp hold while the nodes overshoot. The gm_cell tails are
  switched to the hold of their node by idle, which the slave and the master each raise from a
  replica tail unit while no control current flows, and which pdn raises directly. Every tail
  now stays at or below 1.37 V in the sequence deck at tt, fast_hot and slow_cold (code 0 at
  slow_cold). The switches are off in operation, and the detector draws under 1 uA.
  The whole bench (signoff sim, schematic) now reads 1.523 V at tt, at a pair of xg54a with the
  full-scale input, which is not a tail, against 1.744 V at xl2.xqta before. At fast_hot it reads
  1.428 V at bias_gen's xqt. fc20 reads 21.223 against 21.224 MHz at tt and the supply 3.208
  against 3.207 mA.

lpf5: output node overdriven by the full-scale input
  Cause: the output node swung at twice the level of the input cells, which see the input halved
  by the attenuator. With the whole bench's full-scale input (0.25 V peak differential at 5 MHz)
  its own termination xg55 and the feedback cell xg45 see about 0.24 V peak differential, which
  is beyond the doublet's linear range. As they compress, the node loses its termination and
  its swing grows until the cells are fully switched. At code 126 and tt the output reached
  1.45 V peak differential, against 0.17 V with 0.15 V of input and 0.60 V with 0.20 V, so the
  xg54 collectors rose to 2.82 V while their emitters stayed one Vbe under node 4. The output
  common mode stayed 4 mV above vcm at tt and 31 mV under it at slow_cold, and no tail or diode
  took part, so neither the node_load level nor the degeneration sets this figure.
  These figures come from the slave_swing deck, which runs the slave alone with bias_gen, an
  ideal 200.5 uA control current (the dac bench's code 126 at tt) and the whole bench's VGA,
  input and 2 pF loads, on the schematic. It read 1.519 V at tt (xg54a.xqb1), 1.610 V at
  slow_cold (xg54a.xqa2) and 1.056 V at fast_hot, where the diodes' wider linear range leaves
  the output at 0.64 V peak differential.
  Fix: the output node is scaled down by 2, so that it swings at the input cells' level like
  the inner nodes. xg54 is one cell instead of two and xg45 two cells instead of one, and the
  loads follow (cells=2 and 4), so the cell count and the supply current stay as they were. The
  passband gain falls by 6 dB (0.956 to 0.478 at 1 MHz, code 56, tt).
  Runs of the slave_swing deck, schematic, before and after the fix:

  =============================================  ==========  ==========
  Figure                                         before      after
  =============================================  ==========  ==========
  Largest npn13G2 Vce, full-scale input, tt      1.519 V     0.822 V
  Same, slow_cold                                1.610 V     0.883 V
  Same, fast_hot                                 1.056 V     0.816 V
  Output at full scale, tt, peak differential    1.45 V      0.12 V
  Input noise at 1 MHz, code 56, tt              31.7        34.1 nV/rtHz
  Same, slow_cold                                25.1        27.0 nV/rtHz
  Same, fast_hot                                 40.6        43.6 nV/rtHz
  Same, fast_hot at 117.8 uA                     37.1        39.9 nV/rtHz
  IIP3, -30 dBVrms a tone, code 56, slow_cold    -9.69       +2.57 dBVrms
  =============================================  ==========  ==========

  The noise runs use an ideal vcm and 100.24 uA (the dac bench's code 56 at tt), so they compare
  the two circuits and stand in for no bench. 117.8 uA is the slave's code 56 current scaled from
  the fast_hot lock of the noise bench (ictl_m 112.0 uA), and there the deck's 37.1 nV/rtHz agrees
  with the 36.96 nV/rtHz that the noise bench read on the circuit before the fix (clean-clone CI
  run at commit 1be8d20). With 1.4 times the full-scale input the largest Vce at slow_cold is
  0.911 V, with no sign of the overdrive. The output node no longer adds its own IM3, which is why
  IIP3 rises. Benches run on the fixed circuit (signoff sim, nominal, schematic): the whole bench
  at tt reads 1.383 V at xslave.xg34.xtb1, a tail, against 1.523 V before, with fc20 at 21.217
  against 21.223 MHz and the supply at 3.208 mA in both. The noise bench at fast_hot reads 39.75
  nV/rtHz with a gain of -6.82 dB, against 36.96 nV/rtHz and -0.80 dB before. Its held operating
  point failed from the lock's nodesets and passed on the gmin retry. The iip3 bench at slow_cold
  reads +2.36 dBVrms at -30 dBVrms a tone, against -9.68 before, and -2.36, -0.58 and -6.68 dBVrms
  at -40, -35 and -25 dBVrms. The stability bench at tt reads 85.9 and 77.2 degrees for the node 4
  and output common-mode loops, against 85.3 and 77.6 degrees before, and pm_cmfb stays at 68.4
  degrees (ref_driver's loop). The whole bench was not run at slow_cold or fast_hot on this
  circuit, and psrr, trim, the noise bench at tt and slow_cold and the iip3 bench at tt and
  fast_hot were not run on it.

stability bench: no break point inside a leaf cell
  Cause: a plain deck can only reach a leaf cell's nodes, not put a probe in series inside it.
  Fix: the common-mode decks inject current at two nodes of the loop and compute the return
  ratio from the four transimpedances, and the gm_bias deck uses Bode's return ratio of the Q1
  array with a bench-only replica unit. Each was checked against Tian's double injection on a
  copy of the cell with a real break (within 0.2 to 2.1 degrees).

Tuning loop
-----------

phase_det: quad saturated
  Cause: cascode gates referred to vcm (vcm plus one PMOS Vsg) left the quad collectors 0.35 V
  below vcm, because body effect raises the cascode Vgs to about 1.07 V. The quad collector
  junction was 0.5 V forward at tt.
  Fix: the cascode gates sit at vcc through a buffered copy of pdn.

vi_conv: floor dead at low vint
  Cause: the 8 uA floor sink sat on the follower node, which is in triode near 0 V, so ictl_m was
  4 uA instead of 40 uA at vint = 0.
  Fix: the floor is drawn from the core diode node.

vi_conv: input pair in triode at slow_cold
  Cause: the feedback input device drove the follower gate directly, so its drain sat one
  follower Vgs above fb. Body effect lifts that Vgs above the PMOS threshold from about
  vint = 1.0 V, and the device was 65 mV into triode at 1.3 V and 150 mV at 1.6 V.
  Fix: a folded-cascode OTA whose pair drains sit at folding nodes of 0.37 to 0.44 V, with a
  wider pair and tail. The pair keeps at least 0.18 V of drain margin over vint 0 to 1.6 V at
  every corner, and pm_vi is 83 to 84 degrees.

vi_conv: unselected trim drains float to vcc
  Cause: each binary trim weight had only a switch to the reference line, so an unselected drain
  rose to vcc, and the load on the pc line changed by 2.2% over the trim codes.
  Fix: each weight is steered to the reference line or to gnd by a pair of switches, with local
  inverters for the complements. The pc load changes by 0.05%.

phase_det: quad over the Vce limit after release
  Cause: the cascode gates were the buffered pdn, so at release they rose to vcc and put the quad
  collectors at vcc less one Vgs, while the quad emitters followed the LO down through the vcm dip
  and the LO's start from near 0 V. Only the quad can discharge its collectors, so they were
  stranded: 2.07 V at tt, 2.04 V at slow_cold and 2.22 V at fast_hot on a sequence bench, and
  2.345 V at xq3 0.24 us after release in the first whole run.
  Fix: the cascode gate comes from a replica of the quad (npn followers on lop and lon, an npn
  diode and an NMOS diode) fed by a PMOS source, one Vbe plus one Vgs above the quad emitters or
  at vcc where that is lower, and an inverter on it ties the quad collectors to the replica while
  it is low. The quad peaks at 0.73, 1.00 and 0.81 V; the detector gain and its null are unchanged
  (1.008 uA/rad at tt for the master's 25 mV peak differential).

phase_det: followers and lower pair over the limit while the master's outputs are low
  Cause: after release the master's low-pass nodes stay near vcc/2 and dip below it for about
  0.9 us while vcm and the LO are already at 2.09 V, so the followers read up to 1.70 V and the
  lower pair up to 1.69 V.
  Fix: the follower cascode gate sits one PMOS Vsg above the lower of sp and sn, and a clamp pair
  0.5 V below the replica takes over the lower-pair tail once its base falls 0.2 V below normal.
  The peaks are 1.12 and 1.19 V or less.

phase_det: stack nodes floating in power-down
  Cause: with the tails and cascodes off, every stack node drifted on leakage.
  Fix: switches on pdb tie every stack and replica node to vcm, where the bases sit, and the gate
  lines to their off rails.

loop_int: loop too slow
  Cause: with 20 pF the loop bandwidth was about 24 kHz.
  Fix: 12 pF, about 44 kHz.

loop_int: integrator phase margin 27 to 34 degrees
  Cause: with a 1 Mohm ripple resistor the crossover moved to 23 MHz, near the folding-node poles.
  Fix: 2 pF on the OTA output, 90 degrees at every corner in the stability bench.

loop: slow acquisition from the reset level at slow_cold
  Cause: int_rst holds vint at loop_int's reset level, which maps to the bleed current, a PTAT
  current over a poly resistor, while the lock point follows the master's capacitors and the Gm
  cell's Vt. At slow_cold the two lie far apart. In slow_cold sample 1 of the psrr bench, ictl_m
  is 65.4 uA (vint 0.70 V) when the reset ends at 7.76 us and 95.45 uA (vint 1.235 V) at lock.
  Far from lock the master is driven off its resonance (low-pass peak 7.7 mV against 21 mV at
  lock), so the detector gives little current and vint climbs at only 20 to 24 mV/us. The tail
  is first order with a 5.0 us time constant (about 32 kHz), without overshoot or idle tone. The
  step between successive eight-period averages shrinks by a factor 0.45 every 4 us, down to
  1e-6, and the ripple left is 0.16% peak to peak, at 2 and 4 MHz. ictl_m enters the 1%
  band 35.5 us after release, over the 30 us of the specification, and two eight-period averages
  agree within 0.1% only 52 us after release (0.073%, against 0.162% at 48 us). Sample 5 agrees
  at 44 us (0.063%). Figures are from hand runs of each sample's lock deck as signoff wrote it
  for `signoff sim signoff/csf.toml psrr --corner slow_cold`, sample 1 recorded to 96 us after
  release, on the schematic.
  Not fixed: the settle row is judged at the nominal sample only (22.5 us at slow_cold in the
  clean-clone CI run), so no row fails yet. A reset level that follows the master's capacitors,
  or a faster acquisition while ready is low, would bring the slow samples inside 30 us.

stability bench: combined deck fails its operating point
  Cause: with the amplifier loops and both filters in one deck, gmin stepping, source stepping
  and the transient operating point all fail at one corner or another. reltol 1e-4 made it worse.
  Fix: the stability bench runs four small decks (amplifier loops, common-mode loops, gm_bias,
  bias_gen), each of which reaches its operating point at every corner.

Bias and reference
------------------

bias_gen: start-up device stuck on at slow_cold, 3.6 V
  Cause: the long pull-down of the start-up branch drew 3.4 uA cold against 3.8 uA from the
  half-width sense mirror, so ibleed settled at 9.77 uA instead of 7.6 uA.
  Fix: a full-width sense mirror and a 100 um pull-down.

bias_gen: power-down vcm 5 mV under vcc/2
  Cause: the divider's PMOS switch drops 17 to 31 mV against 8 to 23 mV for the NMOS switch, so
  vcm sits 4.3 to 4.7 mV below vcc/2 in power-down (1.4946 V at slow_cold in the startup bench).
  Not fixed: the PMOS-to-NMOS on-resistance ratio moves from 2.2 at slow_cold to 1.4 at
  fast_hot, so no single switch width centres vcc/2 at both ends. The offset is 0.3% of vcc/2
  and harms nothing. With ss MOS against bcs passives (27 C, 3.3 V) it grows to 9.4 mV, 0.6%,
  because the lower rhigh of bcs weighs the switch drops more (36.7 mV across the PMOS switch
  and 18.0 mV across the NMOS switch, hand run of benches/startup.sp at that crossing with the
  tt netlist).

ref_driver: LO common mode 24 to 37 mV low
  Cause: mirror-ratio error and channel-length modulation against a weak error pair.
  Fix: longer loads, a stronger error pair and a re-centred tail.

ref_driver: LO common-mode loop at 21 degrees
  Cause: the wider loads moved the mirror-gate pole down to about 16 MHz.
  Fix: a 1:2.5 mirror with a 24 uA error tail and 20 kohm degeneration. It was estimated at
  about 60 degrees, but the common-mode loop deck later measured 35 to 39 degrees (next entry).

ref_driver: LO common-mode loop at 35 to 39 degrees
  Cause: the loop crossed over at 22 to 24 MHz, above the pole at pcm and the poles behind it
  near 20 MHz (38.7 degrees at tt, 35.3 at slow_cold, 38.7 at fast_hot in loop_cmfb).
  Fix: 1.5 pF from the attenuator's centre tap sqc to gnd. The tap carries no differential
  signal, so only the common mode slows. The crossover falls to 5.2 to 7.1 MHz, the margin reads
  68.4, 70.2 and 66.1 degrees, the LO and square levels move by less than 0.1 mV, and the sqc
  spike at the falling clock edge drops from about 100 mV to 15 mV.

bias_gen: vcm follower did not fit at slow_cold
  Cause: an hv NMOS follower needs 1.1 to 1.2 V of Vgs with body effect, more than 3.0 V allows.
  Fix: an NMOS-input five-transistor OTA buffer.

bias_gen: the vcm buffer and the held operating points
  Cause: the five-transistor OTA that buffered vref onto vcm made the static operating point of
  csf_top fail. On the held decks of the trim bench at tt (vint held, code 56), trims 0, 2 and 4
  failed Newton, gmin stepping and source stepping, while trims 6, 10 and 14 converged, and the
  fast_hot noise deck failed too. In a Newton-only run vcm reached 1.9e5 V within the iterations,
  since every load on vcm is a gate and the OTA's tail and mirror can turn off together. With
  the OTA replaced by an ideal follower of vref, or by a follower with 10 kohm of output
  resistance, all seven decks converged. A four-times tail, a 10 uA load on vcm, nodesets for
  vcm and the buffer's nodes, and the options gminsteps, srcsteps, gmin 1e-12 and itl1 500 did
  not (hand runs of the held decks, schematic, one op each).
  Fix: vcm is now the top of the reference stack itself, at four times the current (40 uA,
  a quarter of the resistor, four unit emitters a diode), with a switch that opens the stack in
  power-down so that the divider still holds vcc/2. Nothing draws DC current from vcm, and the
  stack's own impedance (17.5 kohm at 1 kHz, 16.8 kohm at 1 MHz with the 2 pF, loop_bias_gen.sp
  at tt) replaces the follower's. All seven held decks then converged, vcm reads 2.0935 V
  against 2.0874 V at tt, and start-up takes 0.394 us (signoff sim of startup at tt).

DAC
---

DAC and V-I converter: CPU of repeated units
  Cause: dac7 and vi_conv held 638 and 387 instances, nearly all repeated MOS and rppd units, and
  set much of the cost of every csf_top transient.
  Fix: one multi-finger MOS (ng = units) and one rppd of the summed width or length for each
  weight. The kit scales MOS and poly-resistor mismatch with area, so a weight keeps the
  statistics of its units. The dac bench fell from 26 s to 7 s at tt, and its worst step over 10
  samples reads 0.889 LSB. npn13G2 units stay repeated.

dac bench: one fast_hot sample ends early with KLU
  Cause: with the KLU solver, fast_hot mismatch sample 5 stopped with "timestep too small" at
  iout on a code edge, so the record had no value at code 127 and read -9.18 LSB (clean-clone
  CI run).
  Fix: the bench uses ngspice's default sparse solver. The same steps read within 1e-4 LSB on
  both solvers, and the worst step over 10 samples reads 0.889 LSB at tt, 0.890 at slow_cold and
  0.889 at fast_hot (signoff sim of the dac bench at each corner). This only changed the step
  sequence, and the stop came back under the planted fault (see dac fault: not caught at fast_hot,
  where the code line sources were fixed).

dac bench: ringing steps with trapezoidal integration
  Cause: trap rang at codes 104 and 120 with a 100 ns step limit and read 0.82 LSB.
  Fix: gear with a 50 ns step limit, 0.9998 LSB nominal.

dac7: slave tails fall faster than the node loads at a downward code step
  Cause: the logic moves every code line on one clk_ref edge, and an off segment's gates were
  pulled to vcc by a 1/0.5 um PMOS (xmum*) alone, so at a step from code 126 to 0 the slave's
  control current fell from about 220 to 22 uA within about 15 ns. The gm_cell tails follow at
  once, while node_load's PMOS loads, held by their common-mode loops, keep sourcing the old
  current for tens of ns. The summed nodes' common mode rose, and the next cells' emitters and
  tail collectors rose with it. No bench stepped the code down. vce_peak now has a code step
  record (project row npn_vce_code_step), which read 1.61 and 1.71 V at fast_hot at 3.0 and
  3.6 V (table below).
  Fix: the moment a line falls, a PMOS copy of ref_lo (xmk*, 1.4 to 2.1 uA for a 16-unit
  segment, scaled to the units) lifts the segment's gates at a set rate, and xmum* comes on
  only when a slow inverter (a 0.5/120 um NMOS on 0.29 pF) has let it, 0.2 to 0.4 us later.
  A segment now turns off in 83 to 137 ns (10 to 90%), and turns on as before. In DC xmum* is
  on as before, so an off segment's gates sit at vcc through 1/0.5 um. The code step record
  reads 1.025 to 1.138 V, with ictl_s within 1% of its end value 264 to 325 ns after the lines
  move (table below).

  - Attempt 1: an rhigh of 0.5/150 um between each xmum* and its segment's gates. A hand run of
    the code step record read 1.14 V at fast_hot, 3.6 V, but vce_peak's held operating point at
    tt, 3.0 V failed Newton, gmin and source stepping.
  - Attempt 2: the same resistor between vcc and each xmum*'s source (commit 9be73b5). vce_peak
    converged at every corner and supply end and read 1.138 V at most, with ictl_s settled to
    1% 276 to 313 ns after the code lines moved. In a clean-clone CI run of commit ff1a80d,
    stopped after the trim bench's first sessions, every one of the eight trim runs failed its
    first held operating point and fell back to the power-up transient. Hand runs of its tt
    corner session (code 0) put the failure on dac7: it converged with the dac7 of before and
    the new lock_det, and failed with the new dac7 and either lock_det.
  - Attempt 3: no resistor, each xmum* a long 0.5/15 um PMOS, about 0.4 Mohm when on. The tt
    corner session and a tt mismatch sample of the trim bench converged (hand runs of the CI
    decks), and vce_peak read 1.074, 1.079, 1.132 and 1.136 V for the code step at tt and
    fast_hot, 3.0 and 3.6 V, and 1.029 V at slow_cold, 3.6 V, with ictl_s settled in 273 to
    370 ns. At slow_cold, 3.0 V its held operating point failed at both step limits, so the
    power-down row had no figure there (signoff sim of vce_peak, schematic, uncommitted
    circuit).
  - Attempt 4, the fix: each of attempts 1 to 3 made the only pull-up of an off segment weak in
    DC, and the fix keeps it strong in DC and adds the rate-limited path beside it. Before it
    went into CI, every held deck of the clean-clone CI run of commit 1fa49e2 (trim, noise,
    iip3, psrr and vce_peak, 60 decks, each operating point of each deck: the code and trim
    points of the trim sweeps, the first of the others) was run again with only dac7 replaced
    and its analyses cut to operating points. With the fix all 159 of them converged at
    Newton's first attempt. With the dac7 of attempt 2, 10 of the 40 decks run before that
    run was stopped failed one (hand runs of those decks, schematic).

  At a carry (16 to 15, 64 to 63, 112 to 111) the segment that turns off is now the slow one, so
  ictl_s overshoots its new value by 11, 8 and 6 LSB for about 100 ns, against about 2 LSB
  before. The dip that follows a segment's turn-on reads 2, 27 and 46 LSB against 8, 15
  and 21 LSB before, each about 15 to 24 ns long, because xmum* is still on for about 2 ns after
  the pass gate, while xms*p (1/0.5 um) charges the 0.29 pF. A 4/0.5 um xms*p brought the dips
  back to 5, 14 and 22 LSB, but one of the 159 held operating points (trim, slow_cold, code 126,
  trim 6) then failed Newton, gmin and source stepping, so xms*p stays at 1/0.5 um. The dip does
  not reach the npn13G2: vce_peak's code step deck at fast_hot, 3.6 V, edited to step from 112
  to 111, reads its largest Vce at 0.953 V, against 0.948 V before the change and 0.950 V with
  the 4/0.5 um xms*p. (dac7 alone into gm_bias at tt with 22 uA on ref_lo, and the edited deck,
  hand runs, schematic.)

  The code step figures come from ``signoff sim signoff/csf.toml vce_peak --corner
  tt,slow_cold,fast_hot --at vdd=3.0,3.6`` on the schematic: before any change at commit
  5eff586, attempt 2 at commit 9be73b5, and the fix at commit 22cf573. The largest Vce before
  the change was at xslave.xg11.xta1, except at slow_cold (xslave.xgin1.xqa2). The 10 to 90%
  turn-off times and the xmk* currents come from hand runs of dac7 alone into gm_bias with 22 uA
  on ref_lo, at tt, ss/-20 C/3.0 V, ff/85 C/3.6 V and ff/-20 C/3.6 V.

  ==========  ======  ==========  ============  ==========  ===========================
  Corner      vdd     Before (V)  Attempt 2     Fix (V)     ictl_s settling, before /
                                  (V)                       attempt 2 / fix
  ==========  ======  ==========  ============  ==========  ===========================
  tt          3.0     1.328       1.071         1.076       25 / 299 / 313 ns
  tt          3.6     1.424       1.074         1.078       31 / 295 / 274 ns
  slow_cold   3.0     1.175       1.017         1.025       16 / 313 / 274 ns
  slow_cold   3.6     1.218       1.020         1.028       27 / 310 / 272 ns
  fast_hot    3.0     1.605       1.136         1.135       31 / 278 / 325 ns
  fast_hot    3.6     1.711       1.138         1.138       36 / 276 / 264 ns
  ==========  ======  ==========  ============  ==========  ===========================

Benches
-------

noise bench: no figure at slow_cold and fast_hot
  Cause: the held session ran ac and .noise over one frequency point, which ngspice keeps as a
  scalar, so gain[0] and onoise_spectrum[0] could not be indexed and nothing was printed.
  Fix: several points a sweep, the 1 MHz point read by index. A held session at slow_cold with
  vint at 1.0 V now prints gain_1m 0.996 and 26.5 nV/rtHz of output noise.

Lock control tests that never ran
  Cause: tests/measure/test_lockrun.py defined two test classes under one name, so the second
  hid the first, and the five ngspice tests of the lock bench's control section (settling at a
  known time, a slower loop, an approach from above, a slow loop and one that never settles)
  had not run since the second was added. Run again, they failed, because the stand-in macro
  had no ready output and the lock deck now waits for ready's rise. Found by reading the file.
  Fix: the second class is LockSession, and the stand-in macro raises ready 24.75 us after
  release. All five pass again, with a sixth for a spike at a clock edge.

lock bench: no settle figure for a one-sided approach
  Cause: settle was the later of the last crossings of the upper and lower 1% edges, and a
  measure of an edge that ictl_m never crossed failed, which voids the run.
  Fix: settle is the time of the last sample outside the 1% band, from a vector expression with
  no measure that can fail. A test plants an approach from above.

lock record: a fixed 45 us record
  Cause: every lock ran 45 us after release whatever its settling, and every lock-first bench
  paid for it with the slave and the DAC in circuit.
  Fix: the record pauses every eight reference periods and ends once two eight-period averages
  agree within 0.1%, and the lock sessions of trim, noise, iip3 and psrr leave the slave and the
  DAC out (csf_top's slave=0, after the loop blocks, so no loop draw moves).

held sessions: operating point fails
  Cause: the static operating point of csf_top with vint held did not converge at tt nominal
  after 20 minutes of gmin and source stepping, while the mismatch samples did.
  First fix: gmin 1e-10 in the held sessions (100 pA at 1 V), which converged in 39 s on that
  deck and gave ictl_m 102.778 uA against 102.78 uA locked. itl1 1000 and the fixed gmin and
  source ladders failed.
  Second cause: in the clean-clone CI run the held operating point still failed in trim at tt,
  slow_cold and fast_hot and in one of five tt samples, and in iip3 at fast_hot. Newton started
  from ngspice's own initial guess, far from the locked state, and gmin and source stepping both
  failed from there.
  Fix: the lock session writes its node voltages at the end of the record (wrnodev), and the
  held session reads them back as nodesets for every analog node of csf_top. The logic and its
  output lines are left out, since the held session sets them from its own code and trim. On the
  nominal fast_hot deck of the trim bench (room lock), the operating point with these nodesets
  and the default gmin converged in 50 s of CPU and read ictl_m 92.4532 uA, equal to the locked
  value, while gmin 1e-10 without nodesets failed after source stepping (hand runs of that deck).
  The room sessions of the trim bench then converged at tt (nominal and five samples), fast_hot
  and slow_cold, each within 0.002% of its locked ictl_m (signoff sim of trim, schematic).
  Not fixed everywhere: the slow_cold psrr session of sample 5 (-20 C, 3.0 V) did not converge
  from the nodesets in 15 minutes (hand run). A session that fails is therefore run once more
  as before, with gmin 1e-10 and no nodesets, the setting under which the other slow_cold
  samples converged in the clean-clone CI run. On that sample's held deck the retry converged
  and read ictl_m 96.3514 uA against 96.35 uA locked (hand run, schematic).

iip3 bench: a figure that may depend on the time step
  Cause: -30 dBVrms a tone sits near a cancellation of the third- and fifth-order terms of the
  doublet, and in a stopband two-tone run of the slave IM3 moved by 4.9 dB with the step halved.
  Fix: the bench runs a fixed 0.25 ns step (tmax equal to the step) with gear and reltol 1e-4,
  all levels in one held session. ``benches/iip3.py --convergence`` at tt read -5.5014 dBVrms
  at 0.25 ns and -5.5011 dBVrms at 0.125 ns, a shift of 0.0003 dB (hand run with signoff's tt
  header and netlist, schematic, 23 minutes of CPU with its lock). On the present circuit
  (output node scaled down by 2, vcm from the reference stack) the same run read, at 0.25 and
  0.125 ns, +5.1168 and +5.2117 dBVrms at tt (0.095 dB apart), +2.3641 and +2.3893 at slow_cold
  (0.025 dB) and +3.0977 and +3.0586 at fast_hot (0.039 dB), with 21, 29 and 21 minutes of CPU
  (hand runs with the headers and netlists of signoff sim at each corner, schematic).

held sessions: operating points of the circuit with the tail holds
  Cause: not found yet. With the node_load and gm_cell tail holds and the idle detectors in
  place, the first operating point of every room session of trim converged from the nodesets,
  but the operating point of an AC run after alterparam and reset failed at some codes or trims:
  tt samples 1 and 2 in their trim search, tt nominal, tt sample 2, slow_cold and fast_hot in
  their corner sweeps. At corner conditions the noise and iip3 sessions at fast_hot failed from
  the nodesets too. The gmin retry converged for noise and iip3 at fast_hot (36.96 nV/rtHz and
  -0.55 dBVrms), for tt nominal and for tt sample 2, failed at slow_cold and for tt sample 1,
  and ran out of the bench's time in the fast_hot trim sweep. A failed AC operating point leaves the previous plot
  in place, so the runner must keep failing on ngspice's markers rather than on the records
  (clean-clone CI run at commit 1be8d20, stopped unfinished).
  Second cause: a failed operating point did not end the session. ngspice went through dynamic
  and true gmin stepping, source stepping and a transient op again for every later analysis,
  6 to 15 minutes of CPU each, and the retry then started the whole sweep again.
  Fix: every held session checks for its vectors after each operating point and quits at the
  first that is missing, and the next attempt runs only the sweep points without a record. The
  first attempt has gmin 1e-10 and no nodesets, and the second the lock's end state as nodesets.
  On the psrr deck of tt sample 1 the operating point took 163 s with the nodesets, 42 s without
  them and 45 s with gmin 1e-10, and
  read ictl_m 104.106, 104.106 and 104.102 uA and psrr_1m 64.8007, 64.8007 and 64.8000 dB
  (hand runs, schematic). The trim bench at tt then read err4 -0.31%, err20 -0.78% and err40
  -1.51% as before, with one failed operating point (code 64, default gmin) taken up by the
  next attempt, and tt sample 1 passed the trim search that had failed (signoff sim of trim).
  In later runs the default gmin never took up a session where gmin 1e-10 had failed, while the
  nodesets took up two (the corner sweep of tt sample 1, which then read err4 -1.50%, err20
  -1.14% and err40 -1.51%, and the trim search of tt sample 2).
  Not fixed: at fast_hot the operating point at code 0 fails every attempt, with the default
  gmin, with 1e-10, with the lock's end state as nodesets, with nodesets from the same deck's
  own operating point at code 56, with the latch nodes of the static logic set from the code,
  with rshunt 1e10 and with a transient op alone (hand runs of that deck). The same deck
  converges at code 56 in 20 s, and the lock bench runs the slave at code 0 in its transient.

held sessions: operating point at code 0 when the slave takes the DAC's current
  Cause: not found yet, but narrowed down. On the nominal fast_hot held deck (trim 5, vint held
  at 0.85049 V, logic static, gmin 1e-10) the operating point fails at code 0 through dynamic
  gmin, true gmin, source stepping and the transient operating point, ending with NaN at every
  node after 346 s of CPU, while code 56 converges in 16 s. The deck converges in 7 to 15 s
  whenever the slave's control current does not follow the DAC: with the DAC's output into a
  fixed voltage or into 57 kohm and the slave fed by an ideal 21.8 uA (the DAC's own current at
  code 0), with the slave at an ideal 0 A, and with the DAC driving one bare gm_bias instead of
  the slave. A DC sweep of the slave's ideal current from 0 to 25 uA is continuous (idle falls
  near 4.5 uA). A DC sweep that blends the ideal feed into a 1 mS link from the DAC's output runs
  through without a step, so the coupled operating point exists, is unique along that path and
  lies within 2 mV of the decoupled one. The failure therefore lies in ngspice's path to that
  point and not in a missing or second DC solution.
  With the DAC's output held by a source and its current copied into the slave by a controlled
  source, code 0 still fails (at one and five times the current, and with the copy clamped to
  0 to 50 uA) while code 56 converges in 15 s. Code 0 also fails with idle tied to gnd, with nodesets for the
  logic lines and level_shift latches from the code and trim, with nodesets for every node from
  the converged decoupled deck, and with a transient operating point at a 2 ns step over 6 us.
  An operating point after a converged DC sweep starts afresh, so a sweep cannot hand its
  result to the AC runs. Figures are from hand runs of that deck (schematic).
  Not fixed. The next step is to bisect the DAC at code 0 with the copied-current deck, which
  fails in under a minute: the off units and their switch nodes, then ref_lo's diode and copy.

held sessions: operating points after the output node change
  Cause: not found. Once the slave's output node was scaled down by 2 (see lpf5: output node
  overdriven), the held operating points failed both attempts in every trim run (tt, slow_cold,
  fast_hot and five tt samples), in noise and iip3 at fast_hot and in 10 of 18 psrr samples
  (clean-clone CI run at commit 6084193). On the circuit before the change the trim bench at tt
  had passed with gmin 1e-10 alone (signoff sim of trim at commit 2e7cec2). KLU with a 1 Gohm
  shunt on every node converges the code-0 deck at fast_hot in 14 s, but moves ictl_m by 0.29%,
  beyond the 0.1% check, and a 10 Gohm shunt does not converge (hand runs).
  Fixed by the vcm stack (see bias_gen: the vcm buffer and the held operating points).

held sessions: a transient op taken as the operating point
  Cause: when Newton, gmin stepping and source stepping all failed, ngspice went on to its
  transient op, 10 us at 100 ns steps. That took 5 to 14 minutes of CPU to fail on the held
  decks, and where it did finish, its end state was not a DC solution for the AC analyses. On
  the tt noise deck a transient op alone (2 ns steps, 4 us) left every slave node within 0.1 mV
  of Newton's solution, yet the AC gain at 1 MHz read 0.329 against 0.478, and the input noise
  38.0 against 32.7 nV/rtHz (hand runs of that deck, schematic). A failed operating point
  could therefore have passed as a figure.
  Fix: the held sessions turn the transient op off in every analysis (``optran 1 1 1 0 0 0``,
  set again after each reset), and a test shows that ngspice then fails a deck with no DC
  solution that it otherwise reports as solved. The second attempt runs the power-up transient
  alone, only to write its end state, and starts Newton from it as nodesets.
  Not fixed: Newton from that state failed too, at tt in the trim search and at fast_hot in the
  first operating point of trim, noise and iip3 (signoff sim of each, schematic). With the
  integrator held in reset, with itl1 500 or with gmin 1e-10 the fast_hot noise deck still
  failed from those nodesets (hand runs). Every such row stays in signoff/pending.

lock bench: reference step read as an overshoot
  Cause: the record after the 2% reference step ran 24 periods and took periods 17 to 24 as the
  final value. The loop's response is monotonic and reaches only 95, 87 and 99% of its final
  value by then at tt, slow_cold and fast_hot, so the tail still rising was printed as 4.7 to 8.7%
  of overshoot (found with the loop's linear model, benches/loop_model.py, schematic).
  Fix: the record runs 60 periods and takes the last eight as the final value. The clean-clone
  CI run at commit 6084193 reads 0.01, 0.10 and 0.03% overshoot.

dac fault: not caught at fast_hot
  Cause: under tests/faults/dac7_short_segment.patch the dac bench's transient stopped with
  "timestep too small" at iout in fast_hot sample 1, which voids that run, so signoff saw no item
  of dac_monotonic go from pass to fail (clean-clone CI run at commit 6084193). The circuit is not
  at fault. At the last accepted point (14.8015 us, l0 rising into code 37) every node has a DC
  path and a normal value, and every unit gate is held by its pass gate or its pull-up. The stop
  comes from the way ngspice steps a source ramp. After the breakpoint at the start of a ramp it
  takes a tenth of the ramp and then doubles the step, so the third step carries a rising code line
  from 1.08 to 2.52 V, across the switching point of its gate inverter, in one go. When Newton
  fails on that step, every retry down to the minimum step fails as well, because ngspice starts
  each retry from the failed iterate. That iterate had the internal bulk nodes of gm_bias's xmp2
  and xm2c 8.6 and 6.6 V away from their sources. The stops we found all lie inside rising ramps,
  most of them at 1.08 V. Whether the long step is tried and accepted depends on the step history,
  so a small change to the deck (a 49.5 ns step limit, a 5.01 ns ramp, trap) moves the stop or
  hides it. The earlier change from KLU to the default solver was of that kind, and with trtol 1
  the stop moved to fast_hot sample 6 (36.0015 us, l1 rising, hand run).
  Fix: every code line ramp is drawn as five PWL segments on the same straight line, which matches
  the old sources within 7 nV. Each segment restarts the step, so a step inside a ramp moves the
  line by about 0.3 V at most. We ran the failing deck (fast_hot sample 1 under the patch) with 21
  step limits from 45 to 55 ns, also with slower ramps and a looser truncation tolerance to provoke
  the stop (hand runs, schematic):

  =======================  ==================  ====================
  Ramp, tolerance          Stops, one segment  Stops, five segments
  =======================  ==================  ====================
  5 ns, trtol 7 (bench)    1 of 21             0 of 21
  20 ns, trtol 7           5 of 21             0 of 21
  50 ns, trtol 7           15 of 21            0 of 21
  5 ns, trtol 30           4 of 21             0 of 21
  50 ns, trtol 30          18 of 21            0 of 21
  =======================  ==================  ====================

  The figures do not move. Over the same 10 samples, step_min_lsb changes by 0.00025 LSB at most,
  and code0, code56 and code127 agree to the printed 0.001 uA. With the patch applied to a scratch
  copy, the bench now completes at every corner and every sample reads under 0.5 LSB. Worst
  step_min_lsb from signoff sim of the dac bench, 10 samples, schematic:

  ========================  ==========  ==========  ==========
  Run                       tt          slow_cold   fast_hot
  ========================  ==========  ==========  ==========
  Before the fix            0.8887      0.8896      0.8886
  After the fix             0.8888      0.8897      0.8886
  After the fix, patched    -0.0707     -0.0731     -0.0675
  ========================  ==========  ==========  ==========

  Under the patch the best sample reads -0.0016, -0.0054 and +0.0023 LSB. A run takes 6203 time
  points instead of 4286 (tt sample 1, 8.2 s instead of 5.8 s of CPU). The fault's row is out of
  signoff/pending, so the clean-clone CI run is where the catch is shown.

held sessions: lock state not found in a folder with capitals
  Cause: ngspice folded the wrnodev line to lower case, so in a clean clone under a temporary
  folder with capitals the lock state was written nowhere, and every held session fell back to
  its retry (first minutes of a clean-clone CI run, which was stopped).
  Fix: the state is written by a bare file name into the run folder. The lock state, and the
  test that refused a path with folders or capitals, went later with the lock-state nodesets;
  the power-up state of the held sessions is written the same way, under the session's tag.

lock-first benches: logic image not found in a folder with capitals
  Cause: ngspice folds a model line to lower case, quoted paths included, so the d_cosim image
  under a clone folder with capitals was not found, the logic never released power-down, and
  every lock session of trim, noise, iip3, psrr and whole failed (a clean-clone CI run).
  Fix: the runner copies each d_cosim image beside the deck and names it relatively; a test
  plants an image under a folder with capitals.

whole bench: input current measure failed
  Cause: a measure of a par() expression is not allowed in a control block.
  Fix: the input current is a vector made by let, then measured.

lock record: last check skipped
  Cause: the record added eight periods to t_check and checked while t_check was below t_limit.
  The sum came to 4.700000000000001e-5 against a limit of 4.7e-5, so the last chunk was run but
  never checked, and the last check fell 40 us after release instead of 44 us. slow_cold sample 5
  of the psrr bench failed that way in the clean-clone CI run: its averages differ by 0.181% at
  40 us and agree to 0.063% at 44 us after release (hand run of that sample's lock deck, schematic).
  Fix: the checks are counted in whole chunks of eight periods, and the last one is the 14th,
  56 us after release, one chunk past the 52 us at which slow_cold sample 1 agrees (see the tuning
  loop). A record that locks earlier ends at its first agreeing check, so only a slow sample pays.
  In hand runs of the psrr bench with signoff's headers for those samples (schematic), sample 1
  now locks at 55 us (ictl_m 95.39 uA, vint 1.234 V, settle 35.5 us) and reads psrr_1m 67.3 dB
  and psrr_10m 57.3 dB. Sample 5 locks at 47 us (96.35 uA, 1.216 V, settle 29.0 us); its held
  operating point had not converged after 15 minutes and was stopped.
  The whole bench's record summed its checks in the same way and now counts them too, with the
  same 14 checks; it has not been run since that change.

lock record: slow_cold sample 1 past the last check
  Cause: not analysed yet. On the circuit with vcm from the reference stack, the psrr bench's
  lock session of slow_cold sample 1 still had its last two eight-period averages more than 0.1%
  apart at the 14th check, 56 us after release, both at trtol 7 and on the trtol 1 retry (signoff
  sim of psrr at slow_cold). On the circuit before, that sample agreed at 52 to 55 us, so the
  margin of the last check was one chunk at most.
  Attempt: the same session's deck with the last check at the 18th chunk, 72 us after release,
  locked exactly at that check, with ictl_m 94.046 uA, vint 1.2177 V and the 1% band left for
  the last time 52.5 us after release, against 35.5 us for this sample before the vcm change
  (hand run at trtol 7, 10.8 minutes of CPU, schematic). The sample is therefore slow, not
  stuck, and a last check at the 18th chunk would have no margin either. Not yet known why the
  vcm change slows this sample's loop by about 17 us.
  Not fixed: psrr_1m stays in signoff/pending for that sample. A later last check costs only the
  samples that do not lock earlier. The tuning loop's slow_cold crossover (23.8 kHz) gives a
  time constant near 7 us, and a first-order tail needs about seven of them, near 50 us, to come
  within 0.1%, so the slowest samples sit close to the last check.

vce_peak stopped at fast_hot, 3.6 V
  Cause: the record at a 2 ns step limit stopped with "timestep too small" at 2.75 us, the first
  rising clk_ref edge after the release from power-down, with the bias core already settled
  (the device named is bias_gen's Q1). With int_rst following pd, as before the held-session
  change, it stopped at the same instant. The circuit cause is not found.
  Fix: a stopped record is run again at a 1 ns step limit, as the lock sessions are run again at
  trtol 1. The 1 ns record reads 1.262 V there. At fast_hot, 3.0 V it reads 1.2390 V against
  1.2388 V at 2 ns, and at tt, 3.6 V 1.2614 V against 1.2599 V (hand runs of the bench's decks).
  The bench prints the step it used (vce_step_ns).

Sign-off past CI's 120 minutes
  Cause: dac7's slower turn-off added 44 PSP devices ahead of the slave, which made every
  csf_top record with the slave about 16% dearer. The clean-clone CI run of commit f732a30 took
  108 minutes of wall time here and ran past CI's 120 minutes on CI's own machine, where a run
  of commit 1fa49e2 had taken 103 minutes against 92 here. The three whole records come last in
  the order of the rows and take 38 to 49 minutes each, so they set the end of a sign-off.
  Fix: a lock session is run once a sign-off, and noise, iip3 and psrr take the 11 sessions
  of the held benches that another bench has already made. The whole bench solves with KLU,
  with the same figures at the three corners and about a quarter less CPU. A whole record at
  xtrtol 7 moved fc20 by 2% and one at a 5 ns step limit was no cheaper, so neither was kept.
  The clean-clone CI run of commit 9c87bc1 took 71.2 minutes of wall time and 468 minutes of
  CPU on 8 cores, with 9 sessions taken, since trim's corner sessions wrote .temp -20.0 where
  iip3's read -20. With that fixed, the run of commit 8a5b78c took 67.0 minutes of wall time
  and 437 minutes of CPU. The machine had been started again before these two runs and takes
  about 18% less CPU on the same whole record, so they are not a like-for-like measure against
  the run of f732a30 (CPU ledger).

Whole macro
-----------

csf_top operating point with the logic running
  Cause: the DC operating point of csf_top with the d_cosim logic had not converged after 11
  minutes of CPU.
  Fix: the lock and whole records start from zero with uic and ramp both supplies, and the held
  sessions hold the logic lines static, which converges in 27 s.

csf_top transient stops with "timestep too small"
  Cause: found by reading the accepted points before each stop and by mending blocks one at a
  time with the stop instant as the test. Every stop came as the master started after power-down
  release (4.4 to 5.4 us, depending on the corner and the netlist), and once at a code step as
  the slave's current rose tenfold. After release the summed nodes were held by nothing and the
  load gates sat at vcc. When vtune rose by 0.5 V within 15 to 30 ns, the master's tails pulled
  its nodes from 1.65 V to 1.05 V and went into saturation (7 mV Vce) within one or two accepted
  steps of 5 to 8 ns, while the gm_bias loop rang near 0.6 GHz. Newton then failed from the last
  accepted point at every step down to 1e-20 s. The device that ngspice names is only the first
  npn13G2 of its list that fails its check (bias_gen's Q1), never the cause. bias_gen's own loops
  were measured and are sound (86 to 87 degrees, start-up branch off).
  Fix: in the circuit, node_load keeps its loop alive with standing currents and parks the load
  gate on a diode in power-down, and the gm_bias loop is compensated (78 degrees or more). In the
  simulator, the lock and whole records keep ngspice's truncation tolerance for XSPICE runs
  (trtol 1) and use reltol 1e-4, with a 5 ns step limit (2 ns in whole, for the tones). The
  remaining stops fall on reference clock edges (5.0025, 5.7503, 6.7503 us) while the master
  starts. At fast_hot, with the slave and the DAC left out, reltol 1e-3 stopped at 6.75 us with
  trtol 1 and at 5.75 us with reltol 1e-4 and trtol 7, while reltol 1e-4 with trtol 1 ran to
  12 us at all three corners (hand runs of the trim bench's lock session). Hand runs of the whole
  lock bench at tt with trtol 7 and 1 (reltol 1e-3, 5 ns limit) read settle 4.585 and 4.586 us,
  ictl_m 102.787 and 102.786 uA, a 1.818% reference step with 4.73% overshoot in both, and
  code_step 0.413 and 0.458% (ripple peaks), so the tolerance moves no figure. No run at reltol
  1e-4 was compared with one at 1e-3 on the same circuit yet. Gear with maxord 1 locked at tt but
  stopped at the code step.
  Not fully explained: netlist changes that leave the circuit as it is (a 0.07% junction area,
  a device name) move these stops in small decks, which points at ngspice's error control with
  the VBIC model at large fast events rather than at one node.

Power-down operating point of csf_top
  Cause: it does not converge at slow_cold or fast_hot. loop_int had no power-down input, so its
  nodes were undriven once its bias stopped, which was the likely cause.
  Fix: loop_int got pdn and holds, and the vcm buffer gave way to the reference stack (see
  bias_gen: the vcm buffer and the held operating points). With vint free, Newton still ended in
  NaN at tt and slow_cold, so benches/power_down.py first solves the deck with vint held at 0 V,
  where loop_int's power-down switches put it, and then the free deck from that solution as
  nodesets. The power-down operating point now converges at tt, slow_cold and fast_hot, with the
  largest Vce 1.137 V at a held gm_cell tail (hand runs of that script, schematic).
  Not fixed: with vddd absent the operating point fails at slow_cold, also from the power-down
  solution, and the item stays in signoff/pending.

master_core layout
------------------

Capacitor array: coupling between bp and lp
  Cause: the first array placed bp and lp units in a checkerboard, with the five buses (bpp, bpn,
  gnd, lpn, lpp) in every column gap and the plate orientation alternating by row. Magic found
  2.1 to 2.4 pF on each node, 470 to 480 fF from each bp side to the opposite lp side and 340 to
  350 fF to the like side, and the drawn master peaked at 1.826 MHz against 1.884 MHz for the
  schematic at tt (102.8 uA), 3.1% low.
  Fix: whole columns of one node (B L L B ..., 16 columns), each gap with the p, gnd and n buses of
  its own node, each column with one plate orientation, and every second pair of gaps flipped, so
  the plates facing the other node are half of like and half of opposite sign. The four bp to lp
  couplings are now 129 to 145 fF and cancel differentially, each node has 1.29 to 1.49 pF, and
  the peak is 1.847 MHz at tt, 2.0% low (signoff extract and the master_f0 deck at tt).

master_f0 bench: no operating point
  Cause: with the phase detector's LO held at one end of its swing (vcm plus and minus 0.15 V),
  the schematic master had no operating point at slow_cold after gmin and source stepping and the
  transient start. With the extracted netlist the default solver took 4 to 8 minutes for the
  operating point at tt and failed it at slow_cold and fast_hot.
  Fix: the LO is held at vcm, which moves the tt peak by under 0.01%, and the deck uses KLU with a
  1 Gohm shunt on every node. That shunt moves the schematic peak by 0.01 to 0.02% at the three
  corners (hand runs with and without it), and the extracted run takes seconds.

Tuning loop acquisition
-----------------------

Acquisition mode four times faster
  Cause: with 3 of 12 pF left in the integrator the crossover reached about 170 kHz at
  fast_hot, near the master's envelope pole, and the lock rang by 30% (hand lock session).
  Fix: three times faster, 4 pF fixed and 8 pF switched. fast_hot settles at 11.2 us.

Ripple resistor shorted in acquisition
  Cause: the 4 MHz ripple reached vint in full, and the loop locked about 0.6% away from its
  locked-mode point, so switching back kicked ictl_m past the 1% band at fast_hot.
  Fix: 330 kohm in parallel instead of a short, a pole near 1.6 MHz.

Ripple resistor left alone in acquisition
  Cause: vint reached the reset level through 1 Mohm only, and slow_cold sample 1 started 51%
  below lock.
  Fix: the 330 kohm path is on during the reset too.

Tuning loop margin in acquisition
  Cause: the integrator's right-half-plane zero is the OTA's transconductance (about 20 uS) over
  its whole output load (2 pF and the 12 pF integrating capacitance, since the switched 8 pF
  hangs on the follower in acquisition), so it stays near 230 kHz while the crossover triples.
  The loop model read 48.3, 52.8 and 42.0 degrees of margin in acquisition at tt, slow_cold and
  fast_hot (python3 benches/loop_model.py, commit 4797d30 with the model in both modes).
  Fix: 230 kohm of rhigh in series with the fixed 4 pF, which cancels the zero in acquisition
  and halves its lag once locked. The model reads 75.9, 84.4 and 63.8 degrees in acquisition and
  75.2, 76.7 and 72.9 locked, and the fast_hot lock session of noise settles in 6.22 us instead
  of 11.40 (signoff sim of noise at fast_hot, commit c70b518).

Lock of slow_cold sample 1 past 15 us
  Cause: in this sample the reset level itself maps to 30% below lock (16.4% nominal), since it
  follows a PTAT current over rppd while the lock point follows cmim and Vt. Below lock the
  reference sits on the master's falling slope, the detector works large-signal at about 40% of
  its linear current, and ictl_m ramps at only 3 to 4 uA/us until it is within about 5%.
  First attempt: the acquisition mode, 52.5 us down to 17.5 us (hand lock session).
  Second attempt: the nulling resistor (commit c70b518), 16.51 us (signoff sim of psrr at
  slow_cold with two samples, schematic).
  Third attempt: int_rst for 8 periods instead of 5 and acquisition for 33 periods instead of
  30, in case the reset had ended before vint reached its level (ictl_m starts only 2.2 us after
  release in this sample). It read 17.0 us (hand run of the sample's lock deck to 40 us,
  schematic), since vint had already reached the sample's reset level of 0.74 V, and was taken
  back.
  Open: the 15 us aim is missed by this sample, and the 30 us row holds. A reset level that
  tracks f_ref, C and Vt, for example a PTAT voltage over a switched-capacitor resistor clocked
  by clk_ref, would start every sample within a few percent of lock.
  Since the LO level shift added devices to ref_driver, every mismatch sample is a new draw. In
  the clean-clone CI run of commit e75f34f sample 3 is the slowest at every corner, 22.23, 22.76
  and 21.73 us with its period mean as slow, and no other sample passes 16.1 us. Its cause was
  not traced.

Step at the end of acquisition
  Cause: when acq falls, the switched 8 pF leaves the follower of sum and returns to sum, and the
  follower's offset moves the integrator's charge, while the ripple bypass switches put their
  channel charge on vint. At fast_hot (nominal) ictl_m drops by 0.5% and
  recovers over about 5 us at the locked crossover. In fast_hot sample 1 of the trim bench the
  step is smaller (0.3%), but ictl_m carries a 2 MHz ripple of about 0.5% each way in
  acquisition (0.25% nominal), and the two reached 1.0% below the final value, so its settle read
  16 us, though the loop had been within 1% from 6 us until acq fell (hand runs of both lock
  decks to 32 us, commit c70b518, schematic). That record ended 0.25 us after the switch, so it
  saw the start of the drop only.
  Fix: the ripple bypass switches moved to vo's side of their 330 kohm, so their channel charge
  goes mostly into the OTA's output instead of vint's 0.4 pF. With the draws unchanged, the
  lowest point after the switch went from -1.01% to -0.80% in the sample, whose settle then reads
  6.16 us, and from -0.62% to -0.54% at fast_hot nominal (same hand runs). A dummy pair on the
  switches, tried first, left 0.74% in the sample (the added devices also change the draws of
  the blocks after loop_int) and was not kept. The lock records of every bench also make their
  first check 20 us after release now, so the switch back lies inside every record and its
  recovery counts towards settle. The follower's step itself stays, and a follower with less
  offset would remove it.
  Hand runs of four lock sessions of the clean-clone CI run of commit f732a30 (tt, tt sample 3,
  slow_cold sample 3 and fast_hot, each to 24 us, schematic) show why the step depends on the
  sample. In acquisition the detector's 4 MHz ripple current meets the 230 kohm nulling
  resistor, and sum swings 0.47 to 1.09 V peak to peak, against 66 to 156 mV once locked. The
  OTA's input and the conveyor's output rectify that swing, so the period mean of sum falls by 2
  to 3 mV when acq falls in the nominal runs and by 22 to 23 mV in the two samples, and vo steps
  by 6 mV at tt and 43 mV in tt sample 3 (ictl_m -0.35% and -2.4%). The same swing puts the
  lock point of acquisition 0.17% and 0.44% below the locked one in the two samples. A follower
  of vref in place of the follower of sum, run on a copy of the cells with the same draws,
  brought the two levels of sum together at tt, but left a 2.0% drop in tt sample 3 and put
  slow_cold sample 3's acquisition lock point 1.2% below lock, so it was not kept. Less ripple
  at sum in acquisition is the lead.

Lock bench settle at slow_cold set by single points at clock edges
  Cause: once the lock record reached past the end of acquisition, the lock bench at slow_cold
  read settle 16.75 us (signoff sim of lock, commit 490168c, schematic), against 9.50 us in
  records that had ended before acq fell. A trace of that record shows the mean of ictl_m over
  each reference period within 1% from about 9.5 us, and acq falling at 15.76 us with a step of
  only -0.2% (vint 1.1213 to 1.1178 V). The figure is set by spikes one timepoint wide at clock
  edges, -0.65% at 16.751 us and about -1.0% in the period from 16.5 to 17.0 us, at the edge
  that ends one of lock_det's windows. In acquisition the follower's output also sits about
  185 mV below sum on the period mean, and tracks it to 0.4 mV once locked. The source of the
  spikes, the coupling of lock_det's switching into ictl_m or the probe's own timepoints, was
  not found.
  Fix, in part: every lock session prints settle_mean_us beside settle_us, the end of the last
  reference period whose mean of ictl_m lies outside 1%. settle_us stays the judged figure, so
  the 15 us aim stays missed at slow_cold. A test plants a 2 ns spike on a known first-order
  lock and checks that settle counts it and settle_mean does not.
  With lock_det's present range check (commit c790817) the lock bench at slow_cold reads settle
  13.75 us in the clean-clone CI run of commit 1fa49e2, against 9.33 us in that of commit
  e75f34f, with settle_mean_us at 9.5 us in both. The point that sets 13.75 us was not traced,
  and no record with the former range check was run beside it. In the clean-clone CI run of
  commit f732a30, whose lock session differs only in dac7, it reads 9.33 us again.

Tail hold overrun at power-down from full scale
  Cause: at ff, 85 C, 3.0 V the gm_cell tails stop within 2 ns of pd while the load gate rose
  only through its diode, so the summed nodes rose 0.5 V and drove the next cells' tails into a
  hold that followed vcc, up to 1.480 V.
  Fix: the load gate is lifted at once from a precharged 1 pF, and the hold is a zero-tc NMOS
  diode near 1.0 V. A power-down switch on the common-mode cascode gates, tried first, stopped
  the extracted master's operating point at fast_hot and was removed.

phase_det: quad near saturation at slow_cold
  Cause: the quad emitters follow the LO at vcm less one Vbe, and the cascode gate cannot rise
  above vcc. The quad sits at 0.27 V Vce.
  First attempt: the quad bases a resistor drop below the LO. A full 2.5 uA sink pulled
  ref_driver's LO common mode down by 65 mV, and a capacitor alone across the resistor stopped
  the fast_hot transient at the first LO edge; with a quarter-unit sink and 5 kohm in series the
  lock bench read 0.570 V at slow_cold. master_core's f0 deck, which loads the master with
  phase_det, then failed its operating point at slow_cold in a clean-clone CI run, and passed
  again with the old phase_det, so the change was taken back.
  Second attempt, which stands: the shift moved into ref_driver, so phase_det and the master's
  f0 deck are unchanged. lop and lon sit 60 kohm of rhigh below the attenuator's top, with a
  PTAT sink of half ibias on each and the same current returned into the attenuator by matched
  PMOS sources, so sq keeps vcm and the common-mode loop does not see the sink. 1 pF across each
  resistor carries the LO edges. The drop is 0.29, 0.31 and 0.25 V at tt, slow_cold and
  fast_hot. The phase_det deck with ref_driver as the LO reads the quad at 0.574 V at slow_cold,
  0.500 and 0.635 V with vcm moved by 3 sigma either way, the lower pair at 0.43 V or more, and
  the gain within 0.06% of the old driver's; the lock bench reads 0.644, 0.576 and 0.576 V at
  tt, slow_cold and fast_hot (hand runs and signoff sim of lock, commit 1b33ae2, schematic).
  The project row quad_headroom now holds 0.4 V at every corner. The tt lock record of that
  run read settle 15.75 us, a single point past 1% at the instant acq ends, with its period
  mean settled at 5.5 us.

vce_peak stopped at fast_hot and 3.6 V
  Cause: with lock_det in csf_top, the power-down record at fast_hot and 3.6 V stopped with
  "timestep too small" 180 ns after the release, at the 2 ns step and at the 1 ns retry alike
  (clean-clone CI run of commit eb594e7), which left npn_vce_supply_ends without a figure.
  With lock_det out the same deck ran to the end at 1 ns and read 1.262 V, and a 0.5 ns step
  with lock_det in read 1.264 V (hand runs of the CI deck).
  Fix: the bench leaves lock_det out (ready_det=0), as the held benches do. It holds no
  npn13G2, and with vint held and the logic static it has nothing to watch. At tt and 3.6 V the
  figure moved from 1.2600 to 1.2598 V with it out, and the clean-clone CI run of commit
  e75f34f read 1.263 V at fast_hot and 3.6 V at the 2 ns step. This is a fix in the bench, not
  in the circuit: which node of lock_det stops Newton was not found. Its lines are static only
  in this bench, and the lock bench, which keeps lock_det, runs through the release at fast_hot
  and 3.6 V without a stop.

Held sessions at slow_cold with the acquisition mode
  Cause: with vint held by the bench and the integrator released, loop_int's summing node has
  no DC level, and with the follower and switches added Newton, gmin and source stepping all
  failed at slow_cold (noise, psrr, trim, iip3 and vce_peak in a clean-clone CI run).
  Fix: the static logic of the held sessions keeps int_rst high, so the integrator is a follower
  of vref and vint stays held by the bench. noise at slow_cold reads 27.35 nV/rtHz against 27.33
  with the old loop, and vce_peak at slow_cold reads 1.221 and 1.261 V at 3.0 and 3.6 V.

vcc present detector
--------------------

vcc_det: standing current and a false ok at low vcc
  Cause: the first cut sank the sense stack into a long NMOS with its gate on vcc and loaded
  the trip stage with a long PMOS gated from ground. Both are resistors that grow with vcc, and
  the cell drew 3.8 to 5.7 uA at the corners' own vcc. Below about 0.8 V of vcc the trip node was
  held by neither side, the vcc-level ok followed vcc, and ok rose at 0.57 V of vcc at slow_cold.
  Fix: every sink runs from vddd through 80 um NMOS (40 to 150 nA over corners), the trip load
  is a PMOS mirror of one of them, and the pull-down of the vddd stage has a diode in its source,
  so okh must pass about 1.3 V before ok can rise (hand runs of the ramp bench, three corners).

vcc_det: threshold near 3.0 V at slow_cold
  Cause: a stack of three npn13G2 diodes tripped at 2.31, 2.60 and 2.89 V (fast_hot, tt,
  slow_cold), with all of the Vbe temperature slope in the threshold.
  Fix: the third diode is an sg13_hv_pmos of 0.5/4 um. Its Vsg grows with the vddd-driven sink
  current towards fast_hot, and the rising threshold became 2.22, 2.48 and 2.71 V. A 40 um
  PMOS tripped above 3.0 V at slow_cold.

vcc_det: ok 7 us late after a fast vcc ramp
  Cause: the diode in the source of the okb pull-down left okb at one Vbe (0.52 V at
  slow_cold), where the output inverter barely switches, and only the weak feedback device
  finished the edge. In the supply-order lock record at slow_cold vcc_ok rose at 17.96 us for a
  vcc that was up at 11 us (make lock-supply-order, first run).
  Fix: the diode moved into the source of okh's PMOS (xqh), so okh stays a Vbe below vcc and
  okb is pulled to ground. The feedback device is gone. ok now rises 0.68 to 0.94 us after the
  start of a 1 us vcc ramp (hand runs at three corners), and the slow-ramp threshold at
  slow_cold reads 2.63 V instead of 2.71 V, the rest of that difference being the late edge.

Reset and ready
---------------

The two first cuts did not meet each other
  Cause: vcc_det and lock_det were cut in two clones from the same base, and each grew the
  d_cosim pin vectors on its own (14 inputs with vcc_ok, and 15 inputs and 21 outputs with
  lock_quiet, lock_lost, lock_az and lock_tap), so neither image matched the other's bridges.
  Fix: 16 inputs (clk_ref, pd, code, trim, lock_quiet, lock_lost, vcc_ok, in that order) and 21
  outputs, in ip/csf_ctrl.sp and rtl/csf_ctrl_cosim.sv alike; vcc_det and lock_det come after
  the logic in csf_top, so every earlier mismatch draw stays where it was.

A stopped clk_ref left the integrator free
  Cause: in lock_det's first cut a stopped clock took ready down (lock_lost) and froze the
  logic, but the integrator went on integrating a detector with no LO, which takes vint to an
  end of its range (the stopped-reference item of signoff/pending). Once the clock came back,
  the loop had to come back from there in its slow locked mode, with no reset and no
  acquisition, and at vi_conv's floor the design review estimates the restoring current at a few
  percent of its value near lock. Found by reading; this cut was not simulated.
  Fix: lock_lost sets int_rst and acq at once and clears the window count. The logic starts
  the loop again two cycles after the clock is back, with the same reset and acquisition as
  after a release, and the macro stays powered. With the clock running from the release the
  start after a release is unchanged (lock settle 6.22 us at fast_hot, as before).

The supply-order record had no ready
  Cause: the first cut of lock-supply-order cut the lock deck at its settling section, so it
  timed vcc_ok and the reset but never measured ready. It also kept the slave, at twice the
  CPU.
  Fix: the record runs to two windows past ready's rise, without the slave and the DAC, and
  prints ready's time after vcc and ictl_m's largest error while ready is high.

lock_det: range edges outside the locked vint
  Cause: the range check took its lower edge at one NMOS threshold (xmlo) and its upper edge at
  two (xmhi1 on the diode xmhi2). The locked vint follows what the Gm cells need, from 0.54 V
  at bcs and -20 C to 1.66 V at wcs and 85 C (1.71 V with the extracted master), while the upper
  edge falls with temperature and with ff MOS and the lower edge rises with cold and ss MOS.
  Lock records of csf_top with the extracted master, run outside the project's benches, at ff,
  wcs, 27 C and at ss, wcs, 85 C at 3.0 and 3.6 V locked within 3.1% but never raised ready,
  with below_hi near 0.5 V. benches/lock_range.sp
  reads upper margins of -0.078, -0.066 (hbt bcs), -0.287 and -0.247 V in those cases, lower
  margins of -0.103 and -0.034 V at ss and ff with bcs at -20 C, where ready cannot rise
  either, and 0.048 V at ss_bcs (signoff sim signoff/crossings.toml lock_range, commit
  8a0f7db, schematic). lock_det's own bench and the lock bench ran only at tt, slow_cold and
  fast_hot, where both margins are at least 0.33 V.
  Fix: the lower edge is a tap 50 of the 460 um of lock_det's bias resistor (0.22 to 0.30 V),
  read by a small PMOS pair, and the upper edge is vcc less one PMOS Vsg at the bias density
  (2.02 to 2.72 V), read by one PMOS against a 0.25 uA sink. The smallest margins are now
  0.245 V below the lock (ff_bcs_cold), 0.465 V above it (ss_hot_3v0) and 0.197 V above the
  integrator's floor (ff_hot_3v0), with the highest vint at least 0.73 V above the upper edge
  (the same command, commit c790817). signoff/crossings.toml holds the four margins at 0.15 V
  in ``make test``. ``make lock-det`` reads the range at 0.263 to 2.409 V (tt), 0.228 to
  2.076 V (slow_cold) and 0.302 to 2.720 V (fast_hot), against 0.569 to 1.395, 0.644 to 1.531
  and 0.485 to 1.252 V before, with the slope thresholds and the missing-clock times unchanged
  to 0.5 ns (commit c790817 and a copy of the circuit before, schematic).

lock_det bench: no slope threshold at slow_cold
  Cause: not found. ``make lock-det`` reads 0.125 mV/us both ways at slow_cold, its figure when
  the smallest slope tried (0.25 mV/us) already reads busy. A hand run of its slow_cold deck
  with vint at rest reads quiet low at the end of window three (13.25 us) and high at the end
  of window four, with the range outputs in range, so the rising comparator is still busy in
  the third window after the uic start. The circuit before commit c790817 reads the same. The
  lock bench raises ready at slow_cold, so the bench's start is the first suspect.
  Fix: none yet. The slow_cold threshold is not measured.

The lock record dearer with the detectors
  Cause: the lock bench took 39 to 40 minutes of CPU at slow_cold and fast_hot for a 43 us
  record (ready, then the code step), against 12.6 minutes for 55 us at fast_hot in the CPU
  ledger, and 37 minutes at tt; the machine was fully loaded by other runs, which inflates
  these figures by an unknown factor. The record is about 12 us longer, since ready cannot
  rise before two quiet windows after acq ends (24.75 us after release). Per microsecond,
  10 us records of the tt lock session (slave out, trtol 7, run one after another) took
  131.7 s with both detectors, 97.0 s without lock_det, 111.1 s without vcc_det and 95.4 s
  without either: lock_det's 60-odd devices and two level shifters cost about a third more
  per microsecond (5% more timepoints), vcc_det little.
  Fix, in part: the lock sessions of the held benches end at lock, before any window is read,
  and leave lock_det out (csf_top's ready_det=0, set by measure/lockrun.py like slave=0;
  lock_det comes last in csf_top, so no draw moves). The lock bench, the supply-order and
  relock records keep it. The lock bench's longer record stays open.
