Headroom ledger
===============

The macro runs from 3.0 to 3.6 V, and its tallest stack is the Gm cell: an npn13G2 tail over
rsil unit degeneration, a diode-connected npn13G2 and the pair, under a long-channel PMOS load
whose common mode is held at vcm. vcm is the top of bias_gen's reference stack, two diode Vbe
plus the PTAT drop across xrstk (2.099 V at slow_cold and 2.088 V at fast_hot). Every other stack
is shorter, but several sit on fixed Vbe or Vgs references that do not track vcc.

The figures below come from the schematic. Those from the Gm stack to loop_int were taken from
hand operating-point runs of csf_top with logic_static=1 (operating, integrator released, trim 8)
at codes 0, 56 and 126, with the VGA and ADC of the board model attached, clk_ref held low and
vint held by a voltage source. vint was set so that ictl_m is near 100 uA (1.30 V at slow_cold,
0.70 V at fast_hot, giving 101.9 and 100.8 uA). Slave control currents were 21.2, 106 and 212 uA
at the three codes at both corners. Those runs still had the OTA buffer on vcm, which sat 6 mV
lower at tt, and they have not been repeated with the reference stack. The bias_gen table and the
power-down figures come from benches/power_down.py (see Power-down and off states).

Rules
-----

- An npn13G2 must stay below 1.3 V Vce in steady operation and below 1.45 V in any state.
- An npn13G2 that carries signal or a mirrored current must stay out of saturation. We take
  0.3 V Vce as the floor and 0.45 V base-collector forward bias as the point where the junction
  starts to conduct at -20 C.
- A MOS that must be saturated is listed with its margin, which is Vds less the PSP saturation
  voltage (vdss) at its own bias. A negative margin is a fault.
- Every off device must sit on a held node.

Gm stack
--------

The tail sees vtune less one Vbe, plus the rsil drop, and needs 0.35 V. The pair collector sits at
vcm, so the pair Vce is one Vbe plus the swing. The cold corner is the tight one for the tail,
because vtune is highest there and the tail loses about 55 mV from code 56 to code 126. Columns
give the worst device over every gm_cell of the slave and the master.

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Tail Vce, min              0.514   0.513   0.459   0.804   0.802   0.735
Tail margin to 0.35 V      0.164   0.163   0.109   0.454   0.452   0.385
Diode Vce                  0.738   0.765   0.765   0.577   0.617   0.617
Pair Vce, min              0.731   0.752   0.752   0.576   0.607   0.607
Pair Vce, max              0.777   0.777   0.788   0.631   0.631   0.649
Pair Vbc, max              0.023   0.023   0.023   0.021   0.021   0.021
=========================  ======  ======  ======  ======  ======  ======

Node load
---------

The loads see vcc less vcm, so they lose 0.6 V at slow_cold against fast_hot. The common-mode
pairs have their drains on vcc, and each tail is one gm_bias unit under an NMOS cascode whose gate
is at vcm, so the tail Vce no longer follows the node level. A standing 0.5 uA in each pair and
on each node keeps the loop alive while the tails are off. The load and pair figures are from the
first cut; the tail figures are from hand operating points of lpf5 after the cascode was added.

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Load PMOS margin           0.709   0.709   0.649   1.276   1.276   1.209
CM pair margin             0.850   0.845   0.746   1.497   1.491   1.382
=========================  ======  ======  ======  ======  ======  ======

The common-mode tail Vce lies between 0.76 V (slow_cold, 200 uA) and 1.14 V (fast_hot, 20 uA)
in operation.

In power-down each common-mode tail is switched to hold, a tap of the power-down divider at 3/8
of vcc that two npn diodes clamp. The gm_cell tails of the node are switched to the same hold
while idle is high, which is in power-down and from release until the control current arrives.
The table gives the largest tail Vce of node_load and gm_cell in each state of a hand sequence
deck of the slave with bias_gen and an ideal control current, from the schematic. The deck ramps
vcc in power-down with the VGA driving, releases, waits 2 us before the control current, runs
codes 56 and 126 (code 0 at slow_cold) with the full-scale input and powers down from operation.

=====================================  =========  ======  ========
Tail Vce, max (V)                      slow_cold  tt      fast_hot
=====================================  =========  ======  ========
Supply ramp in power-down              1.19       1.21    1.11
Release, before the control current    1.13       1.22    1.26
Power-down from operation              1.34       1.37    1.36
=====================================  =========  ======  ========

Before the hold the same deck read 1.71, 1.45 and 1.62 V at tt and 1.98, 1.71 and 1.80 V at
fast_hot. With the full-scale input at code 126 the pairs of xg54a and xg54b reached 1.52 V at tt,
in this deck and in the whole bench, because that input overdrove the output node. With the
output node scaled down by 2, the slave_swing deck (the slave alone with that input at code 126,
schematic) reads at most 0.82, 0.88 and 0.82 V on any npn13G2 of the slave at tt, slow_cold and
fast_hot, and the whole bench at tt (signoff sim, schematic) reads 1.383 V at a gm_cell tail of
node 3.

gm_bias
-------

Q1 sits under the M1c cascode, so its Vce is the cascode's Vgs less its gate-source and stays
near 0.6 V. Q2's cascode bias is an NMOS diode over one npn diode standing on vtune, so Q2's
collector sits one Vbe above its emitter at every code and corner. The figures are hand operating
points of gm_bias loaded by the slave and by the master at 20, 100 and 200 uA, the worse of the
two. The columns are labelled by the slave's code at that current.

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Q1 Vce                     0.663   0.617   0.581   0.562   0.514   0.474
Q2 Vce                     0.642   0.627   0.616   0.683   0.664   0.651
Q2 Vbc                     0.143   0.161   0.175   -0.046  -0.021  -0.005
M2c Vds                    0.497   0.439   0.399   1.425   1.342   1.290
Q4 Vce                     0.739   0.737   0.735   0.635   0.634   0.633
=========================  ======  ======  ======  ======  ======  ======

With no control current Q2 sits at 1.2 V, and in a turn-on from power-down (control current
ramped 0 to 100 uA in 100 ns) no npn of gm_bias exceeds 1.19 V. M1c was not measured again
after the change.

Phase detector
--------------

The followers shift the master's low-pass output down one Vbe, so the lower pair has room above
its MOS tails. The quad cascode gate comes from a replica of the quad, one Vbe plus one Vgs above
the quad emitters or at vcc where that is lower, so the gate still sits at vcc at slow_cold and
the cascode takes the excess at fast_hot. The figures are steady operating points of a sequence
bench of the block with bias_gen, ref_driver and loop_int, after the replica was added.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Quad Vce, average          0.318      0.618
Quad Vce, min              0.285      0.578
Quad Vce, max              0.479      0.806
Cascode gate               3.000      3.378
Cascode Vds                0.773      0.765
Lower pair Vce             0.946      0.824
Lower tail Vds             0.575      0.834
Follower Vce               0.512      0.866
=========================  =========  ========

The quad sat too close to saturation at slow_cold, so ref_driver now places its LO outputs a
PTAT drop (60 kohm of rhigh into half of ibias) below the attenuator's top, and the quad bases
sit about 0.3 V lower while sq keeps vcm. The table above predates that change. The figures
below come from hand runs of benches/phase_det.sp with ref_driver as the LO (commit 1b33ae2,
schematic, nominal sample). The vcm cases move vcm by 80.7 mV, three times the 26.9 mV sigma
of 30 slow_cold samples of the startup bench (seed 1).

=========================  ======  =========  ==============  ==============  ========
Device (V)                 tt      slow_cold  slow_cold,      slow_cold,      fast_hot
                                              vcm +3 sigma    vcm -3 sigma
=========================  ======  =========  ==============  ==============  ========
Quad Vce, min              0.644   0.574      0.500           0.635           0.576
Lower pair Vce, min        0.466   0.502      0.501           0.502           0.429
Largest npn13G2 Vce        0.888   0.801      0.729           0.861           0.880
=========================  ======  =========  ==============  ==============  ========

The lower pair gives up the same drop, and it keeps more than 0.4 V at every corner. The
detector gain is within 0.06% of that with the old driver at each corner.

bias_gen
--------

The core holds Q2's collector near one Vbe through xmn2, so the PTAT core does not see vcc. The
output mirrors see vcc less the pin level of the block they feed. vcm is the top of the reference
stack, where xmostk (four times xm3) drives 40 uA through xrstk and two diodes of four unit
emitters each. Nothing draws DC current from vcm. xmostk sees vcc less vcm, so it is the tightest
device of the block at slow_cold. xmsen sits in triode by design once the core has started.

The table comes from benches/power_down.py in operation (schematic, logic_static=1, trim 8, vint
held at 1.30 V at slow_cold and 0.70 V at fast_hot). These runs gave ictl_m of 103.8 and 102.0 uA,
slave control currents of 21.6, 108.2 and 216.5 uA at codes 0, 56 and 126, and a bias current of
7.59 uA at slow_cold and 13.13 uA at fast_hot. Every bias_gen figure was the same at the three
codes.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Core Q1, Q2 Vce, min       0.735      0.594
xm3, xm4 margin            0.826      0.704
xmn1, xmn2 margin          0.877      0.737
Output mirrors margin      1.812      2.337
xmostk margin              0.659      1.148
xqd1, xqd2 Vce             0.782      0.657
vcm                        2.099      2.088
=========================  =========  ========

The earlier table gave 0.665 and 1.158 V for the output mirrors. These runs do not reproduce that
for xmob or xmo1 to xmo3, which all read above 1.8 V.

ref_driver
----------

The LO stack is a PMOS load over a hard-switched NMOS pair and its tail. The on switch drops
into triode at both corners, which is expected for a switch, and the tail keeps more than 1.4 V
of margin.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Tail xmtl margin           1.445      1.468
Loads margin, min          0.515      1.010
Error pair margin          0.807      1.333
Error tail xmte margin     0.584      0.472
=========================  =========  ========

DAC units
---------

Every unit is a PMOS over an rppd degeneration resistor and sources into the slave's gm_bias
input, which sits at 2 Vbe plus the cascode's Vgs. The margin therefore shrinks with the code.

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Unit margin, on units      1.177   1.124   1.088   2.056   1.985   1.940
Reference diodes margin    0.812   0.812   0.812   0.559   0.559   0.559
=========================  ======  ======  ======  ======  ======  ======

vi_conv
-------

The OTA is a folded cascode with a PMOS input pair whose drains sit at folding nodes of 0.37 to
0.44 V, so the pair stays saturated from vint = 0 to 1.6 V. The margins are Vds less vdss, the
worst over vint 0, 1.0 and 1.6 V and trim 0 and 15, from hand operating points of the block with
bias_gen, gm_bias on ictl_m and the DAC's reference diodes.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Tail xmpt margin           0.33       0.98
Input pair margin, min     0.32       0.18
Folding sinks margin       0.29       0.16
Top mirror xml2 margin     0.16       0.87
Follower xmf margin        0.26       0.95
ictl_m weight margin       1.20       1.98
Trim weights margin        1.93       2.58
Reference sinks margin     1.60       2.27
Floor sinks margin         1.84       2.51
=========================  =========  ========

At exactly vint = 0 the loop rests on its floor and the output cascode falls into triode, which
is expected there.

loop_int and level_shift
------------------------

With vint held by a source the integrator has no feedback, so its output rails (vo at 43 mV at
slow_cold) and its internal nodes say nothing about headroom. loop_int needs a deck with the loop
closed at the detector's DC current before it can be entered here. The reset level (vref) was
0.845 V at slow_cold and 1.226 V at fast_hot.

The level shifters are static latches. Every output sat within a few mV of its rail at both
corners, and the vddd-absent stack drew 0.40 uA at slow_cold and 0.61 uA at fast_hot.

Power-down and off states
-------------------------

With pd asserted the logic holds run low, the run line's level shifter drives pdn low, and every
block switches to its power-down holds. With vddd absent the level shifters force pdn low
whatever the logic holds. We solve the whole macro in both states with benches/power_down.py, a
static operating point of csf_top with the board model (VGA driving from the vcm pin, ADC load,
reference clock held low). The logic is static with its power-down lines, which are run and
ready low, int_rst high, the code lines low and trim 8. The static branch of csf_ctrl ties run
and ready high and int_rst low, so the script turns those three buffer inputs over in its copy of
the deck. vint is left to the circuit.

Newton from ngspice's own starting point ends in NaN at tt and slow_cold with vint free, so the
script first solves the deck with vint held at 0 V, where the integrator's power-down switches
put it, and then solves the free deck with that solution as nodesets. Without vddd even the held
deck fails at slow_cold and fast_hot, so that state starts from the held power-down solution.
The transient op is off in every step (optran 1 1 1 0 0 0) and gmin is 1e-10, as in the held
decks. Each op is one run at nominal models, from the schematic, with the netlist of the twelve
leaf cells taken straight from their schematics and the corner header that signoff writes. The
script is run by hand as described in Crossings, section Runs, and prints every npn13G2 above 1.45 V.

======================  =========  ======  =======  ========  ======  ======  ========
State and corner        Converged  vcm     I(vcc)   I(vddd)   ictl_m  ictl_s  Vce, max
                                   (V)     (uA)     (nA)      (nA)    (nA)    (V)
======================  =========  ======  =======  ========  ======  ======  ========
pd asserted, tt         yes        1.6453  84.2     1.8       0.075   0.20    1.137
pd asserted, slow_cold  yes        1.4948  55.7     0.08      <0.001  <0.001  1.053
pd asserted, fast_hot   yes        1.7954  143.8    111       4.7     13.2    1.096
vddd absent, tt         yes        1.6453  75.5     0         0.075   0.20    1.137
vddd absent, slow_cold  failed
vddd absent, fast_hot   yes        1.7954  133.5    0         4.7     13.2    1.096
======================  =========  ======  =======  ========  ======  ======  ========

In every converged case the largest Vce is that of the gm_cell tails, which idle switches to
their node's hold, and all 40 gm_cell tail nodes lie within 1.4 mV of each other. The largest is
the master's xg2b at tt and slow_cold and the slave's xgin2 at fast_hot. No npn13G2 is above
1.45 V in any converged case.

Without vddd, vcc draws 8.7 uA less at tt and 10.3 uA less at fast_hot, the standing current of
the level shifters' vddd-absent stacks, and every node that the script prints agrees with the
pd-asserted case within 1 uV. The vddd-absent op failed at slow_cold, from the held power-down
solution as well (Newton, gmin stepping and source stepping all failed on the held deck), so that
case has no figures.

The block states below are from the same runs with pd asserted unless a block deck is named.

- gm_bias: vtune sits within 12 uV of gnd, iin (ictl_m and ictl_s) within 24 uV and vb at gnd,
  and Q2 has at most 59 mV of Vce. A block deck read vtune below 0.3 V within 2 ns of pdn.
- node_load: the summed nodes sit at the divider's mid tap, 80 mV below vcc/2 at tt, 61 mV at
  slow_cold and 190 mV at fast_hot. The common-mode tails sit at hold, which the two npn diodes
  clamp below 3/8 of vcc, at most 1.137 V at tt, 1.053 V at slow_cold and 1.096 V at fast_hot.
- gm_cell: the tails sit at their node's hold while idle is high.
- vi_conv: pc, pb and f1 sit at vcc, and og, tl, n1, n2, vbc, fb, it and ibias within 5.1 uV of
  gnd. ictl_m is released (4.7 nA at fast_hot).
- ref_driver: with the clock held low, lop, lon, sqp, sqn and sqc sit within 1.2 uV of vcm. A
  block deck with the clock running read 44 uV on lop, sqp, sqn and sqc and 0.64 mV on lon.
  These figures predate the LO level shift and were not taken again after it.
- loop_int: vo, vint, sum and the folding nodes sit within 1 uV of gnd, vref within 32 uV of
  gnd, and the conveyor inputs (ipdp, ipdn) and pb at vcc. The block has not been run alone.
- phase_det: every stack and replica node sits within 4.6 uV of vcm, and cgate and fgate at gnd.
  A sequence bench of the block (vcc ramp in power-down, release, operation, power-down again,
  with bias_gen, ref_driver and loop_int) reads at most 1.24 V on any of its npn13G2 at the three
  corners, against 2.0 to 2.45 V before the quad's cascode gate was taken from a replica.
- Logic: pdn sits within 76 nV of gnd.

Not run
~~~~~~~

- Transients of the whole macro (supply ramp, release and power-down from operation). The whole
  bench covers them and is lock-first, so it was not run for this ledger. The transient figures
  above are from the block and slave decks named.
- Mismatch samples. Every op here is at nominal models.
- The operating point of csf_top at tt, which the bias_gen table does not need.
- The crossing cases listed in Crossings.
