.subckt level_shift in out outb vddd vcc gnd

* INPUT PAIR
* xna is driven from its source, so in itself sinks the pull-down current and no vddd inverter is
* needed. Both devices see only vddd of gate drive, so they are wide against weak loads.
xmna na in gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; beats xmpa with 1.08 V of gate drive at -20 C
xmnb nb vddd in gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; same as xmna

* LATCH
xmpa na nb vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; weak, the input pair must overpower it
xmpb nb na vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; same as xmpa

* VDDD ABSENT
* With vddd missing, absent rises to vcc and nb is pulled low, so out is low (pdn asserted)
* whatever state the latch held. The stack draws about 0.5 uA while vddd is present.
xmd1 absent vddd d1 vcc sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; long stack keeps the standing current below 1 uA
xmd2 d1 vddd d2 vcc sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; same as xmd1
xmd3 d2 vddd vcc vcc sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; same as xmd1
xmdn absent vddd gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; overpowers the stack once vddd passes threshold
xmfb nb absent gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; twice the strength of xmpb

* OUTPUT INVERTERS
xmoap out na vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; drives the pdn tree of the macro
xmoan out na gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmobp outb nb vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmoap
xmobn outb nb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS, estimated
cwna na gnd 3f
cwnb nb gnd 3f
cwab absent gnd 2f
.ends level_shift
