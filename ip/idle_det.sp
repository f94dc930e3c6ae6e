* idle detector of a filter's gm_bias, for the tail holds
.subckt idle_det idle ictl vtune vcc gnd pdn

* idle is high in power-down and from release until the control current arrives, and closes the
* tail holds. In that gap vcm is already up and the cell tails would float to 1.55 V at fast_hot.
xqid qid vtune eid gnd npn13G2 Nx=1 selft=0    ; one tail unit, 2.6 uA at code 0
xrid eid gnd gnd rsil w=1u l=200u
xmidc idle ictl qid gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; cascode from ictl keeps the unit under 1 V with idle at vcc
xmidp idle gnd vcc vcc sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; under 1 uA at every corner, below the unit at code 0
xmidq idle pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; raises idle within ns of power-down, before the nodes overshoot
.ends idle_det
