Headroom ledger
===============

The macro runs from 3.0 to 3.6 V, and its tallest stack is the Gm cell: an npn13G2 tail over
rsil unit degeneration, a diode-connected npn13G2 and the pair, under a long-channel PMOS load
whose common mode is held at vcm. vcm is 2 Vbe plus about 0.45 V (2.09 V at slow_cold, 2.08 V at
fast_hot). Every other stack is shorter, but several sit on fixed Vbe or Vgs references that do
not track vcc.

The figures below come from the schematic. They were taken from hand operating-point runs of
csf_top with logic_static=1 (operating, integrator released, trim 8) at codes 0, 56 and 126, with
the VGA and ADC of the board model attached, clk_ref held low and vint held by a voltage source.
vint was set so that ictl_m is near 100 uA (1.30 V at slow_cold, 0.70 V at fast_hot, giving 101.9
and 100.8 uA). Slave control currents were 21.2, 106 and 212 uA at the three codes at both corners.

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
pairs have their drains on vcc and their tails are one gm_bias unit each, so the pair margin and
the tail Vce both follow the node level and vtune.

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Load PMOS margin           0.709   0.709   0.649   1.276   1.276   1.209
CM pair margin             0.850   0.845   0.746   1.497   1.491   1.382
CM tail Vce, min           0.937   0.934   0.833   1.045   1.040   0.923
CM tail Vce, max           1.067   0.941   0.941   1.196   1.050   1.050
=========================  ======  ======  ======  ======  ======  ======

gm_bias
-------

Q1 sits under the M1c cascode, so its Vce is the cascode's Vgs less its gate-source and stays
near 0.6 V. Q2's collector is set by the Q4 stack (three Vbe) less the Vgs of M2c, which puts it
only about 0.2 V above vtune. That is the weakest point in the ledger (see the faults). Each
value is the worse of the slave's and the master's gm_bias (the master runs at ictl_m near
100 uA at every code).

=========================  ======  ======  ======  ======  ======  ======
Device (V)                 slow_cold               fast_hot
-------------------------  ----------------------  ----------------------
Code                       0       56      126     0       56      126
=========================  ======  ======  ======  ======  ======  ======
Q1 Vce                     0.615   0.614   0.574   0.517   0.515   0.472
M1c margin                 0.775   0.818   0.818   0.540   0.600   0.600
Q2 Vce                     0.216   0.210   0.163   0.198   0.191   0.136
Q2 Vbc                     0.571   0.579   0.628   0.449   0.457   0.516
M2c margin                 0.245   0.230   0.195   1.066   1.054   1.015
Q4 Vce, each               0.734   0.734   0.734   0.619   0.619   0.619
=========================  ======  ======  ======  ======  ======  ======

Phase detector
--------------

The followers shift the master's low-pass output down one Vbe, so the lower pair has room above
its MOS tails. The quad cascode gates are at vcc, so the quad collectors follow vcc less one
body-affected Vgs, and the quad Vce shrinks by 0.5 V from fast_hot to slow_cold. None of these
depend on the code.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Follower Vce               0.537      1.037
Follower cascode margin    1.034      0.956
Follower sink margin       1.069      1.100
Lower pair Vce             0.951      0.820
Lower tail margin          0.320      0.489
Quad Vce, min              0.320      0.807
Quad Vce, max              0.331      0.821
Quad cascode margin        0.655      0.407
=========================  =========  ========

bias_gen
--------

The core holds Q2's collector near one Vbe through xmn2, so the PTAT core does not see vcc. The
output mirrors see vcc less the pin level of the block they feed. The bias current was 7.6 uA at
slow_cold and 13.1 uA at fast_hot. xmsen sits in triode by design once the core has started.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Core Q1, Q2 Vce, min       0.735      0.594
xm3, xm4 margin            0.827      0.704
xmn1, xmn2 margin          0.877      0.737
Output mirrors margin      0.665      1.158
vcm buffer margin          0.724      0.621
xqt, xqd Vce, max          1.033      1.114
=========================  =========  ========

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

The PMOS input pair sits one Vsg above vint, and its tail (xmpt) sits one more Vds above that,
so the top of the vint range is set by vcc less two PMOS drops. The second input device (xmi2)
also carries the follower's gate, which sits one Vgs above vint. Both limits are at their worst
at slow_cold, where vint must be highest for a given ictl_m.

=========================  =========  ========
Device (V)                 slow_cold  fast_hot
=========================  =========  ========
Tail xmpt margin           0.053      0.969
Input pair margin, min     -0.065     0.169
Follower xmf margin        0.615      1.958
ictl_m units margin        1.215      2.050
Reference sinks margin     1.739      2.544
Floor sinks margin         1.828      2.546
=========================  =========  ========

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

The power-down operating point (vddd at 0 V, which forces pdn low through the level shifters,
with the VGA still driving and vint left free) did not converge at either corner. Gmin and
source stepping both failed, so no power-down or off-state figures are entered yet. The off
columns must come from a transient (the whole bench covers that interval with its Vce measures)
or from block decks with pdn held low.
