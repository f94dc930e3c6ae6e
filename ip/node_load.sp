* PMOS loads and common-mode loop of one summed node
.subckt node_load p n vcm vtune vcc gnd pdn idle hold cells=2

* LOADS, scaled by the cells feeding the node
xmlp p g vcc vcc sg13_hv_pmos w={24u*cells} l=0.6u ng={4*cells} as={cells*2.6p} ad={cells*2.6p} ps={cells*32u} pd={cells*32u}   ; 100 uA a cell at code 126 within 0.65 V at slow_cold, 0.6 um keeps the gate pole above the loop's crossover
xmln n g vcc vcc sg13_hv_pmos w={24u*cells} l=0.6u ng={4*cells} as={cells*2.6p} ad={cells*2.6p} ps={cells*32u} pd={cells*32u}
xmd g g vcc vcc sg13_hv_pmos w=6u l=0.6u as=2.0p ad=2.0p ps=12.7u pd=12.7u    ; 1:4 a cell, each cell draws four tail units a side

* COMMON-MODE PAIRS, vcm side drives the loads, tails from vtune
xma1 vcc p sa gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; long pair keeps +-0.2 V of swing linear
xma2 g vcm sa gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1 vcc n sb gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 g vcm sb gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmca sa vcm ta gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; the pair's density at the full tail, keeps an idle tail under 1.3 V
xmcb sb vcm tb gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqta ta vtune ea gnd npn13G2 Nx=1 selft=0      ; one tail unit a pair, so the pairs balance at every code
xqtb tb vtune eb gnd npn13G2 Nx=1 selft=0      ; and the loop bandwidth tracks the cells' own
xrea ea gnd gnd rsil w=1u l=200u
xreb eb gnd gnd rsil w=1u l=200u

* STANDING CURRENTS, independent of vtune
* The pairs keep 0.5 uA and each side sinks 0.5 uA while the tails are off, so the loop holds the node
* just above vcm from power-down release until the control current arrives, instead of leaving it floating.
xmka ta vcm gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 0.49 uA at every corner, a fifth of a tail unit at code 0
xmkb tb vcm gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp p vcm gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; saturated, so it adds no load on the differential signal
xmsn n vcm gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOOP COMPENSATION, part of the node's integrating capacitance
xccp p g cap_cmim w=13u l=13u                  ; 0.25 pF, makes the loads diode-like for common mode at high frequency
xccn n g cap_cmim w=13u l=13u

* POWER-DOWN HOLD AT MID-SUPPLY
* In power-down the load gate rests on a wide diode rather than on vcc. The loads stay just below
* conduction, so on release they follow the cell tails instead of lagging a full threshold behind.
xmpi pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgoff g pdn gd vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cuts the load mirror to a ninth within ns
xmgd gd gd vcc vcc sg13_hv_pmos w=48u l=0.6u ng=8 as=5.2p ad=5.2p ps=64u pd=64u      ; eight times xmd

* The cell tails stop within 2 ns of pd, and the diode alone takes longer to lift the load gate, so
* the load current overshot the summed nodes by 0.5 V into the next cells' bases and tails. gd is
* kept at vcc in operation on its own capacitor, which lifts g above the loads' threshold at once.
xmgup gd pdb vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcgd vcc gd cap_cmim w=26u l=26u               ; 1 pF, about twice the load gate's own
xrh1 vcc mid gnd rhigh w=0.5u l=31u            ; 84 kohm, mid at a quarter of vcc plus 0.76 V
xrh2 mid hb gnd rhigh w=0.5u l=10u             ; 27 kohm, 18 to 23 uA only while idle is high
xmhb hb idle hold gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; on from idle, wide because its source sits at hold
xmhr hold hold gnd gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; diode near its zero-tc current, so hold stays near 1.0 V at any vcc and corner
xmhp p pdb mid gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhn n pdb mid gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TAIL HOLD
* In the supply ramp vcm stays under a threshold up to about 2.5 V of vcc, nothing holds ta, and the
* channel charge of xmka pumps it to 1.7 V, so ta and tb are switched to hold in power-down. hold
* sits near 1.0 V whatever vcc is. vcm falls to vcc/2 in power-down, so at 3.6 V the cascodes can
* pass a small current from the pairs into the hold. The gm_cell tails of this node are held there too, from idle,
* which also covers the gap between release and the control current.
xmta ta pdb hold gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtb tb pdb hold gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqh1 hold hold hm gnd npn13G2 Nx=8 selft=0     ; two Vbe clamp, sinks the cells' current while the nodes overshoot at power-down
xqh2 hm hm gnd gnd npn13G2 Nx=8 selft=0

* WIRE LOADS, estimated
cwp p gnd {4f+3f*cells}                        ; node bus to each cell
cwn n gnd {4f+3f*cells}
cwg g gnd 5f
cwgd gd gnd 5f
.ends node_load
