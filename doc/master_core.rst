master_core layout
==================

master_core is biquad_master drawn with everything under it: its six gm_cell instances, the two
node_load instances, gm_bias, the idle detector and the 192 cap_unit instances. It holds 645
devices, every one a kit PCell of the SG13_dev library (nmosHV, pmosHV, npn13G2, rsil, rppd,
rhigh, cmim, ptap1, ntap1). One script, layout/biquad_master.py, reads ip/biquad_master.sp and its
subcircuits, places each device by name and writes build/layout/biquad_master.gds (make layout).

.. image:: master_core.png
   :width: 300

Floorplan
---------

The block is 451 x 920 um (0.41 mm2, from signoff's area figure). From the bottom up it holds:

- one row with the rest of gm_bias and the idle detector,
- one row for each node_load (bp, then lp),
- six gm_cell rows (g1a, g2a, gin, then gt, g2b, g1b), with a gm_bias row between gin and gt that
  holds the Q1 array, its cascode and the loop compensation,
- the capacitor array, 18 x 26 cmim of 12.9 um, which is about 40% of the height.

Each row has a channel of Metal3 tracks above it, one track a net. Every device terminal rises on
its own Metal2 line to its net's track, so no two nets share a wire and a missing or extra
connection shows up as an LVS difference. Nets that leave their row run on to a Metal4 spine on
the left edge, and the nine ports are labelled on their spines (Metal4 text). vcc and gnd have 1
um tracks and 2 um spines.

Resistors are drawn as straight legs of at most 27.5 um in series, joined on Metal1 (a 200 um
rsil unit is eight legs of 25 um). LVS merges the legs, and no leg needs the kit's bend
correction. A MOS longer than 15 um gets a tie along its whole gate, which keeps every part of
its active area within the 20 um latch-up distance (LU.a, LU.b). Every other PMOS has its own well
and tap, and ptap1 ties are spread along each row.

Matching
--------

- Doublet: each gm_cell row places da1 qa1 qb1 db1 | da2 qa2 qb2 db2, so the row is mirrored about
  its centre with inp and inn (and outp and outn) exchanged, and the Nx 8 devices sit in the
  middle.
- Tails: the eight tail units go ta1 tb1 tb2 ta2 on the left of the doublet and ta3 tb3 tb4 ta4 on
  the right (ABBA ABBA), and their rsil units follow the same order at the row ends, so both tails
  share one centroid.
- gm_bias Q1: the Q1 row is built like a gm_cell row. Its two groups of four units and their rsil
  units sit at exactly the x of the tails and tail resistors in the cell rows, and the row lies in
  the middle of the six cell rows, so the reference shares the centroid of the 48 tails that it
  mirrors into.
- Capacitors: the array columns go B L L B B L L B B L L B B L L B (bp and lp), so both nodes share
  one centroid. Each pair of columns shares a gap with the p, gnd and n buses of its node, the
  left column carrying one side's top plates and the right column the other side's. The pairs
  go plain and flipped two at a time, so half of the plates that face the other node are of like
  sign and the bp to lp coupling cancels differentially. The outer ring (84 cmim) is dummies with
  both plates on gnd.

Wire loads
----------

The schematic's wire-load capacitors (cw*) are estimates for the undrawn block. The LVS schematic,
build/layout/biquad_master.sp, is made by make from the ip/ files with those lines left out, and
the layout script skips them. The extracted netlist (capacitance only) carries the drawn wiring
instead. From signoff extract on this layout:

.. list-table::
   :header-rows: 1

   * - node
     - total capacitance
     - to its other side
     - schematic estimate
   * - bpp, bpn
     - 1436, 1489 fF
     - 417 fF
     - 60 fF each, to gnd
   * - lpp, lpn
     - 1288, 1319 fF
     - 427 fF
     - 60 fF each, to gnd

The bp to lp coupling is 129 to 145 fF for each of the four pairs and cancels differentially.
Against 48 pF of units a node, the drawn wiring and plates add about 2% to the differential
capacitance. We attribute most of the coupling between the two sides of a node to the cmim units
themselves, where the edge of the top plate's TopMetal1 lies over the Metal5 of the bottom plate
(about 2 fF a plate, 192 plates a node). The kit's cmim model leaves these plate parasitics to
extraction, so no schematic holds them. The rest is the buses, tracks and spines.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - DRC, kit KLayout deck
     - no violation
     - signoff run signoff/master_core.toml
   * - LVS
     - 645 devices and 9 ports match
     - same run
   * - planted fault (one bpp-side cmim left off)
     - caught by LVS (cap_cmim area 15809 against 15975)
     - same run
   * - biquad_master.area_um2
     - 414460
     - same run
   * - biquad_master.wiring_fF
     - 10251
     - same run
   * - master_f0.f0_mhz, extracted layout, at 102.8 / 94.2 / 112.0 uA
     - 1.8469 (tt), 1.8350 (slow_cold), 1.8579 (fast_hot) MHz, limit 1.815 to 1.916
     - same run
   * - master_f0.f0_mhz, schematic with its wire estimates
     - 1.8844 (tt), 1.8712 (slow_cold), 1.8969 (fast_hot) MHz
     - ngspice on the master_f0 deck with the ip/ subcircuits in place of the extracted netlist
   * - master_f0.f90_mhz (low-pass phase at -90 degrees), extracted layout
     - 1.9811, 1.9688, 1.9926 MHz
     - signoff run, same bench
   * - master_f0.f90_mhz, schematic
     - 2.0198, 2.0062, 2.0328 MHz
     - the same hand runs

The row's figure is the peak of the low-pass output, found where the slope of its magnitude
crosses zero. The phase detector, with its LO held at vcm, loads the output. vcm and the phase
detector bias are the bias_gen values of the startup bench at each corner, and the control
current is the locked one of the lock bench on the schematic (the lock bench's slow_cold record
reads 94.1 uA, 0.1% below the value used here).

The drawn master peaks 1.99% (tt), 1.93% (slow_cold) and 2.06% (fast_hot) below the schematic at
the same current, so the shift changes by 0.13% over the corners. In closed loop the drawn master
will ask for about 2% more control current than the schematic did. The slave's schematic does not
hold the plate parasitics of its own units either, so its cutoff before trim will move up by
about 2%, and the trim at room temperature removes it. Giving cap_unit an estimate of its own
plate parasitics would put the same capacitance in master and slave.

Not run: density rules (density is not set for this cell), antenna rules, mismatch samples of the
master_f0 bench, and the csf benches (lock, trim and the rest) with the extracted master.
