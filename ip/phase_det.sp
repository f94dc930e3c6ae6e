* Gilbert phase detector with level-shifted signal port
.subckt phase_det lop lon sp sn ioutp ioutn vcm vcc gnd ibias pdn

* POWER-DOWN COMPLEMENT
xmip pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmin pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmip2 pon pdb vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; buffered pdn, the cascode gate line
xmin2 pon pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS MIRROR, four units of 2.5 uA
xmb1 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long unit for matching, tails need only 0.3 V
xmb2 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb4 ibias ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SIGNAL FOLLOWERS, one Vbe down
xqfp fcp sp fp gnd npn13G2 Nx=1 selft=0         ; 5 uA, base current loads the master by 50 nA
xqfn fcn sn fn gnd npn13G2 Nx=1 selft=0
xmfcp vcc pon fcp gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; keeps the follower under 1.3 V Vce at 3.6 V
xmfcn vcc pon fcn gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfp1 fp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units, 5 uA
xmfp2 fp ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn1 fn ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn2 fn ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOWER PAIR, split tails
* The 21 kohm between the emitters keeps 50 mV peak of signal linear. Tail mismatch is chopped by the LO.
xq1 cpa fp ep gnd npn13G2 Nx=2 selft=0          ; Nx 2 lowers Vbe for tail headroom
xq2 cna fn en gnd npn13G2 Nx=2 selft=0
xrdeg ep en gnd rppd w=1u l=80u                 ; about 21 kohm, detector gain near 2 uA/rad
xmtp1 ep ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two units, 5 uA a side
xmtp2 ep ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn1 en ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn2 en ibias gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SWITCHING QUAD, LO at vcm
xq3 qp lop cpa gnd npn13G2 Nx=1 selft=0         ; unit emitters, hard switched by 300 mV of LO
xq4 qn lon cpa gnd npn13G2 Nx=1 selft=0
xq5 qn lop cna gnd npn13G2 Nx=1 selft=0
xq6 qp lon cna gnd npn13G2 Nx=1 selft=0

* QUAD CASCODES
* The gates sit at vcc, so the collectors follow vcc less one body-affected Vgs (1.8 V at 3.0 V,
* 2.5 V at 3.6 V). A vcm-referred gate cannot climb that high at 3.0 V, and the quad would saturate.
xmcp ioutp pon qp gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; quad Vce 0.36 V at slow_cold, 0.87 V at fast_hot
xmcn ioutn pon qn gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* POWER-DOWN HOLDS
xhb ibias pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stops every tail

* WIRE LOADS, estimated
cwfp fp gnd 5f
cwfn fn gnd 5f
cwep ep gnd 5f
cwen en gnd 5f
cwqp qp gnd 5f
cwqn qn gnd 5f
cwop ioutp gnd 20f                              ; route to loop_int
cwon ioutn gnd 20f
cwpon pon gnd 10f
.ends phase_det
