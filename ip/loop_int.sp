* loop integrator, current conveyor into a folded-cascode Miller integrator
.subckt loop_int iinp iinn vint vcc gnd ibias rst acq acqb pdn

* POWER-DOWN COMPLEMENT
xmip pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmin pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* BIAS MIRROR, 2.5 uA units
xmb1 ibias ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; W/L 2 keeps the folding nodes near 0.2 V
xmb2 ibias ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb3 ibias ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb4 ibias ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpn1 pb ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpn2 pb ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpb1 pb pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u      ; large PMOS unit, its mismatch is the loop's offset
xmpb2 pb pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS CASCODE GATE, 0.45 V plus one Vsg below vcc
xrcg vcc acg gnd rppd w=0.5u l=176u             ; about 90 kohm at 5 uA
xmcg vcg vcg acg acg sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u   ; same density as the cascodes it biases
xmcg1 vcg ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcg2 vcg ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS CASCODE GATE, 0.2 V plus one Vgs
xmcn1 vcn pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcnd vcn vcn scn gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; half the cascode width at half its current
xrcn scn gnd gnd rppd w=0.5u l=157u             ; about 80 kohm

* RESET LEVEL, six resistor units at 10 uA
* vi_conv uses the same unit for its V-I resistor, so the reset level always maps to the bleed current.
xmrf1 vref pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrf2 vref pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrf3 vref pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmrf4 vref pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrr1 vref rr1 gnd rppd w=1u l=64u               ; 16.5 kohm unit
xrr2 rr1 rr2 gnd rppd w=1u l=64u
xrr3 rr2 rr3 gnd rppd w=1u l=64u
xrr4 rr3 rr4 gnd rppd w=1u l=64u
xrr5 rr4 rr5 gnd rppd w=1u l=64u
xrr6 rr5 gnd gnd rppd w=1u l=64u
xcref vref gnd cap_cmim w=26u l=26u             ; 1 pF, quiet reference for the integrator

* CURRENT CONVEYOR, 10 uA into each detector output
xmsp1 iinp pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsp2 iinp pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsp3 iinp pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsp4 iinp pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn1 iinn pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn2 iinn pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn3 iinn pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsn4 iinn pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmccp dp vcg iinp iinp sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; inputs sit 0.45 V under vcc, above the detector cascodes
xmccn sum vcg iinn iinn sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* The mirror's offset is the loop's lock offset, about 40 nA a percent of f0. Source degeneration
* of 0.3 V at 5 uA and twice the gate area bring its sigma to about 10 nA, and its raised output
* resistance makes the drain levels (dp at Vgs plus 0.3 V, sum at vref) matter far less.
xmmd dp dp dsd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; turns the difference into one current
xmmo sum dp dso gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrmd dsd gnd gnd rppd w=1u l=230u               ; about 60 kohm, 0.3 V at 5 uA
xrmo dso gnd gnd rppd w=1u l=230u

* FOLDED-CASCODE OTA, PMOS INPUT
xmt1 tl pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 5 uA tail
xmt2 tl pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi1 f1 vref tl tl sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi2 f2 sum tl tl sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk1a f1 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; three units, 7.5 uA
xmk1b f1 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk1c f1 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk2a f2 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk2b f2 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmk2c f2 ibias gnd gnd sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn3 d1 vcn f1 gnd sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn4 vo vcn f2 gnd sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp5 e1 d1 vcc vcc sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; low-voltage cascode mirror, output reaches vcc - 0.6 V
xmp6 e2 d1 vcc vcc sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp7 d1 vcg e1 e1 sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmp8 vo vcg e2 e2 sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* OUTPUT COMPENSATION
xccl vo gnd cap_cmim w=36.5u l=36.5u            ; 2 pF, keeps the OTA's crossover below its folding poles

* INTEGRATING CAPACITOR, 4 pF fixed and 8 pF switched, anti-parallel
* During acquisition (acq high) the switched part leaves sum and hangs on a follower of sum, so the
* loop runs three times faster while that part keeps its charge. It goes back with no step in vint,
* since its plate moves only by the follower's offset. Four times faster rang by 30% at fast_hot.
xcm1 vo sfx cap_cmim w=36.5u l=36.5u            ; 2 pF each, 4 pF in acquisition
xcm2 sfx vo cap_cmim w=36.5u l=36.5u
* The OTA's 20 uS into its 14 pF load puts a right-half-plane zero near 230 kHz whatever part of
* the capacitance is switched, so in acquisition it cost the tuning loop 22 to 32 degrees of
* margin. The resistor in series with the fixed part nulls it there.
xrnl sfx sum gnd rhigh w=0.5u l=72u             ; about 230 kohm, 1/gm scaled by the load over 4 pF
xcm3 vo sw cap_cmim w=51.6u l=51.6u             ; 4 pF each, 12 pF in all once locked
xcm4 sw vo cap_cmim w=51.6u l=51.6u
xmsw1 sw acqb sum gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; on once locked, its charge into sum moves vo by 0.1 mV
xmsw2 sw acq sfol gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; on in acquisition

* FOLLOWER OF SUM, 5 uA
xmft1 ft pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; two units of the bias
xmft2 ft pb vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfi1 fd sum ft ft sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u    ; large pair, its offset is the step at switch-back
xmfi2 sfol sfol ft ft sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfl1 fd fd gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfl2 sfol fd gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* RESET
xmrs vo rst sum gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; makes the OTA a follower of vref

* RIPPLE POLE, 400 kHz
xrrp vo vint gnd rhigh w=0.5u l=310u            ; about 1 Mohm, light enough to leave the OTA its gain
xcrp vint gnd cap_cmim w=16.3u l=16.3u          ; 0.4 pF
* In acquisition 330 kohm joins the ripple resistor, which moves the pole to about 1.6 MHz, where
* it costs few degrees at the faster crossover. A full short left the 4 MHz ripple on vint, and the
* loop then locked 0.6% away from its locked-mode point. The gate is a full pair, since vint may
* sit anywhere in 0 to 1.6 V, and during the reset it brings vint to vref within a microsecond.
* The switches sit on vo's side of the resistor, so at the end of acquisition their channel charge
* goes mostly into the OTA's output rather than onto vint's 0.4 pF.
xrbp bp vint gnd rhigh w=0.5u l=103u            ; about 330 kohm
xmbpn bp acq vo gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; switch
xmbpp bp acqb vo vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; switch

* POWER-DOWN HOLDS
* Every mirror is turned off from both rails, the output and vint go to gnd, and the conveyor
* inputs go to vcc, where the detector's cascodes leave them anyway.
xhib ibias pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch
xhpb pb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; switch
xhvo vo pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; switch, 12 pF to discharge within the 1 us reset
xhsum sum pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhip iinp pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhin iinn pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; switch
xhf1 f1 pdb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; switch, folding nodes
xhf2 f2 pdb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; switch
xhsf sfol pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch
xhsw sw pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch

* WIRE LOADS, estimated
cwip iinp gnd 20f
cwin iinn gnd 20f
cwsum sum gnd 10f
cwsfx sfx gnd 5f
cwvo vo gnd 10f
cwsw sw gnd 10f
cwsf sfol gnd 5f
cwvi vint gnd 30f                               ; route to vi_conv and the test pin
.ends loop_int
