* V-I converter with bleed floor and trimmed DAC references
.subckt vi_conv vint ictl_m ref_lo ref_hi t3 t2 t1 t0 vcc gnd ibias pdn

* Each weight is one multi-finger device whose fingers are the old units, so every ratio is a
* finger count and every weight keeps the area, and so the mismatch, of the units it replaces.

* POWER-DOWN COMPLEMENT
xmip pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmin pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* BLEED MIRROR, 2 UA A FINGER
* Fingers of 8u keep the mirror's drain saturation low, so the folding nodes can sit near 0.4 V.
xmb ibias ibias gnd gnd sg13_hv_nmos w=40u l=4u ng=5 as=13.6p ad=13.6p ps=83.4u pd=83.4u     ; five fingers at 10 uA in

* FLOOR, 0.4 OF THE BLEED AT THE OUTPUT
* 8 uA drawn from the core diode sets ictl_m to 40 uA at and below vint = 0.
xmfl pc ibias gnd gnd sg13_hv_nmos w=32u l=4u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u   ; four bleed fingers

* OTA BIAS
xmpn pb ibias gnd gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u     ; two bleed fingers, 4 uA
xmpb pb pb vcc vcc sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u         ; wide, low Vsd of saturation for the tail
xmpt tl pb vcc vcc sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u         ; 4 uA tail, 0.33 V to spare at vint = 1.6 V, slow_cold
xmcasb vbc pb vcc vcc sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u       ; 4 uA into the cascode bias
xmcasd vbc vbc sbc gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u      ; two cascodes at twice their current
xrcas sbc gnd gnd rhigh w=0.5u l=30u                ; about 85 kohm, sets the folding nodes at 0.37 to 0.44 V

* OTA, FOLDED CASCODE WITH PMOS INPUT
* The pair drains sit at the folding nodes, below vint plus one PMOS threshold even at vint = 0,
* so the input pair stays saturated over the whole vint range.
xmi1 n1 vint tl tl sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u        ; W/L 4 keeps Vsg low for the tail at vint = 1.6 V
xmi2 n2 fb tl tl sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u          ; same as xmi1
xmk1 n1 ibias gnd gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u     ; two bleed fingers, 4 uA against 2 uA from the pair
xmk2 n2 ibias gnd gnd sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u     ; same as xmk1
xmcas1 f1 vbc n1 gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; half of xmcasd
xmcas2 og vbc n2 gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; same as xmcas1
xml1 f1 f1 vcc vcc sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u        ; plain wide mirror, og must reach vint plus the follower Vgs
xml2 og f1 vcc vcc sg13_hv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u        ; same as xml1
xcog og gnd cap_cmim w=26u l=26u                  ; 1 pF, dominant pole, crossover near 2 MHz

* FOLLOWER AND V-I RESISTOR
xmf pc og fb gnd sg13_hv_nmos w=40u l=1u ng=4 as=6.8p ad=6.8p ps=48u pd=48u   ; wide for a small Vgs, body effect at 2 V
xrv fb gnd gnd rppd w=1u l=320u                   ; five of loop_int's reset unit end to end, 82 kohm

* CORE DIODE AND ICTL_M, 21 : 105
xmc pc pc vcc vcc sg13_hv_pmos w=84u l=4u ng=21 as=28.56p ad=28.56p ps=182.28u pd=182.28u        ; 1 uA a finger at lock
xmo ictl_m pc vcc vcc sg13_hv_pmos w=420u l=4u ng=105 as=142.8p ad=142.8p ps=911.4u pd=911.4u    ; five times the core

* TRIM, 30 + T FINGERS INTO IT
* Each binary weight is steered either to it or to gnd, so no drain is left open and every trim
* device stays saturated, and the pc line sees the same load whatever the code.
xmt it pc vcc vcc sg13_hv_pmos w=120u l=4u ng=30 as=40.8p ad=40.8p ps=260.4u pd=260.4u          ; 30 fingers
xmt0 g0 pc vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u                   ; one finger
xmt1 g1 pc vcc vcc sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u           ; two fingers
xmt2 g2 pc vcc vcc sg13_hv_pmos w=16u l=4u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u          ; four fingers
xmt3 g3 pc vcc vcc sg13_hv_pmos w=32u l=4u ng=8 as=10.88p ad=10.88p ps=69.44u pd=69.44u        ; eight fingers
xms0 g0 t0 it gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch sits in the saturated drain, its drop moves nothing
xms1 g1 t1 it gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xms0
xms2 g2 t2 it gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; width with the weight
xms3 g3 t3 it gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; width with the weight
xmu0 g0 tb0 gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump, same as xms0
xmu1 g1 tb1 gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dump, same as xms1
xmu2 g2 tb2 gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; dump, same as xms2
xmu3 g3 tb3 gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; dump, same as xms3

* TRIM COMPLEMENTS
xmtp0 tb0 t0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmtn0 tb0 t0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmtp1 tb1 t1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmtn1 tb1 t1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmtp2 tb2 t2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmtn2 tb2 t2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only
xmtp3 tb3 t3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmtn3 tb3 t3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* REFERENCE SINKS, 25 : 14 : 141
* ref_lo = ictl_m (30 + T) 14 / (105 x 25) = 0.2 ictl_m (30 + T) / 37.5, and ref_hi / ref_lo = 141 / 14.
xmd it it gnd gnd sg13_hv_nmos w=100u l=4u ng=25 as=34p ad=34p ps=217u pd=217u                      ; 25 fingers
xmlo ref_lo it gnd gnd sg13_hv_nmos w=56u l=4u ng=14 as=19.04p ad=19.04p ps=121.52u pd=121.52u       ; 14 fingers
xmhi ref_hi it gnd gnd sg13_hv_nmos w=564u l=4u ng=141 as=191.76p ad=191.76p ps=1223.88u pd=1223.88u ; 141 fingers

* POWER-DOWN HOLDS
xhpc pc pdn vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; every PMOS weight off, ictl_m released
xhpb pb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhf1 f1 pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhtl tl pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; pair sources low, so vint cannot turn the pair on
xhn1 n1 pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhn2 n2 pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhcb vbc pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
xhog og pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xhib ibias pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; switch
xhit it pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch

* WIRE LOADS, estimated
cwpc pc gnd 150f                               ; gate line across 200 fingers
cwit it gnd 150f                               ; gate line across 180 fingers
cwfb fb gnd 10f
cwog og gnd 5f
cwo ictl_m gnd 50f                             ; route to biquad_master
cwlo ref_lo gnd 30f                            ; route to dac7
cwhi ref_hi gnd 30f
.ends vi_conv
