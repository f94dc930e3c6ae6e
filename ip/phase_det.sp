* Gilbert phase detector with level-shifted signal port
.subckt phase_det lop lon sp sn ioutp ioutn vcm vcc gnd ibias pdn

* POWER-DOWN COMPLEMENT
xmip pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmin pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* BIAS MIRROR, four units of 2.5 uA
xmb1 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long unit for matching, tails need only 0.3 V
xmb2 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS SOURCES, one unit each
xmpn pg ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; one unit into the PMOS diode
xmpd pg pg vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; W/L 2 for a small Vsd of saturation
xmpc cgate pg vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; in triode where the replica asks for more than vcc
xmpf fgate pg vcc vcc sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; same as xmpc

* SIGNAL FOLLOWERS, one Vbe down
xqfp fc sp fp gnd npn13G2 Nx=1 selft=0          ; 5 uA, base current loads the master by 50 nA
xqfn fc sn fn gnd npn13G2 Nx=1 selft=0
xmfp1 fp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units, 5 uA
xmfp2 fp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn1 fn ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn2 fn ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FOLLOWER CASCODE
* Its gate sits one PMOS Vsg above the lower of sp and sn, so the follower Vce stays near one Vbe
* even while the master's nodes are still far from vcm after release.
xmlp gnd sp fgate vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; weak, so fgate is within 10 mV of vcc at slow_cold
xmln gnd sn fgate vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfc vcc fgate fc gnd sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; both followers, 10 uA at the quad cascode density

* LOWER PAIR, split tails
* The 21 kohm between the emitters keeps 50 mV peak of signal linear. Tail mismatch is chopped by the LO.
xq1 cpa fp ep gnd npn13G2 Nx=2 selft=0          ; Nx 2 lowers Vbe for tail headroom
xq2 cna fn en gnd npn13G2 Nx=2 selft=0
xrdeg ep en gnd rppd w=1u l=80u                 ; about 21 kohm, 1 uA/rad at 25 mV peak differential on sp and sn
xmtp1 ep ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units, 5 uA a side
xmtp2 ep ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn1 en ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn2 en ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOWER PAIR CLAMPS
* A pair takes over its tail once its base falls 0.2 V or more below the normal level, which
* holds the lower pair Vce near 1.2 V while sp and sn are still low after release.
xqcp cpa clamp ep gnd npn13G2 Nx=2 selft=0      ; same as xq1, its Vbe 0.2 V or more short of xq1's in operation
xqcn cna clamp en gnd npn13G2 Nx=2 selft=0

* SWITCHING QUAD, LO at vcm
xq3 qp lop cpa gnd npn13G2 Nx=1 selft=0         ; unit emitters, hard switched by 300 mV of LO
xq4 qn lon cpa gnd npn13G2 Nx=1 selft=0
xq5 qn lop cna gnd npn13G2 Nx=1 selft=0
xq6 qp lon cna gnd npn13G2 Nx=1 selft=0

* QUAD CASCODES
* cgate is the replica's Vbe plus Vgs above the quad emitters, or vcc where that is higher, so the
* quad Vce follows the LO through the vcm dip and the LO start-up after release.
xmcp ioutp cgate qp gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; quad Vce 0.32 V at slow_cold, 0.62 V at fast_hot
xmcn ioutn cgate qn gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* QUAD REPLICA
xqrp rc lop re gnd npn13G2 Nx=1 selft=0         ; max of lop and lon less one Vbe, as at cpa and cna
xqrn rc lon re gnd npn13G2 Nx=1 selft=0
xmrc vcc cgate rc gnd sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; half of xmcp at half its current
xqrd rd rd re gnd npn13G2 Nx=1 selft=0          ; unit diode, sets the quad Vce near one Vbe
xmrd cgate cgate rd gnd sg13_hv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; half of xmcp at half its current
xrcl re clamp gnd rppd w=0.5u l=190u            ; about 100 kohm, 0.5 V at 5 uA
xmrt1 clamp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units, 5 uA, twice the stack
xmrt2 clamp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* QUAD COLLECTORS TO THE REPLICA WHILE CGATE IS LOW
* Only the quad itself can discharge qp and qn. A start-up of the LO from 0 V soon after release
* would otherwise strand them at the power-down level above emitters near 0 V.
xmlowp cglow cgate vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmlown cglow cgate gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xhqp qp cglow re gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhqn qn cglow re gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch

* POWER-DOWN HOLDS
* Every stack node goes to vcm, where the bases already sit, so no junction is biased.
xhb ibias pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stops every tail
xhpg pg pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch
xhcg cgate pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
xhfg fgate pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
xhfc fc pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhfp fp pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhfn fn pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhep ep pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhen en pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhcp cpa pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch
xhcn cna pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch
xhre re pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch, also holds qp and qn through xhqp and xhqn
xhrc rc pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhrd rd pdb vcm gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch

* WIRE LOADS, estimated
cwfc fc gnd 5f
cwfp fp gnd 5f
cwfn fn gnd 5f
cwep ep gnd 5f
cwen en gnd 5f
cwqp qp gnd 5f
cwqn qn gnd 5f
cwre re gnd 5f
cwcl clamp gnd 5f
cwop ioutp gnd 20f                              ; route to loop_int
cwon ioutn gnd 20f
cwcg cgate gnd 10f
cwfg fgate gnd 5f
.ends phase_det
