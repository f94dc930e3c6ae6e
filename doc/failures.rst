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
