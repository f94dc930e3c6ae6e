.subckt vcc_det ok vcc vddd gnd

* SENSE STACK
* s rises once the stack can carry the sink current, near 2 Vbe plus one PMOS Vsg plus the trip
* stage's Vgs. The sinks run from vddd, so their current grows towards fast_hot and raises the
* Vsg of xmp3, which narrows the threshold's spread over corners.
xq1 vcc vcc s1 gnd npn13G2 Nx=1 selft=0                                                  ; unit emitter
xq2 s1 s1 s2 gnd npn13G2 Nx=1 selft=0                                                    ; same as xq1
xmp3 s2 s s s sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u               ; short enough to keep slow_cold below 2.8 V
xmsk s vddd gnd gnd sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; 40 to 150 nA over corners

* HYSTERESIS
* While vcc is low, x is high and a second sink of twice the strength is switched in, so the
* rising threshold sits 0.13 to 0.18 V above the falling one.
xmsh s x sh gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; switch
xmsb sh vddd gnd gnd sg13_hv_nmos w=1u l=80u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; twice xmsk

* TRIP STAGE
xmbr pb vddd gnd gnd sg13_hv_nmos w=0.5u l=80u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; same as xmsk
xmbp pb pb vcc vcc sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtp x pb vcc vcc sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; load of xmtn, one xmbr current
xmtn x s gnd gnd sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqh vcc vcc ph gnd npn13G2 Nx=1 selft=0                                                  ; okh high sits one Vbe below vcc
xmip okh x ph ph sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; long, limits the crowbar while x slews
xmin okh x gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DOWN TO VDDD
* Below about 1 V of vcc the mirror of xmtp cannot hold x high. okh then stays below vcc less
* one Vbe (xqh), too low to pull okb against xmdp, so ok cannot rise.
xmdp okb okh vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; off once okh is above vddd
xmdn okb okh gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; weaker than xmdp at low okh
xmop ok okb vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmon ok okb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS, estimated
cws s gnd 2f
cwx x gnd 2f
cwokh okh gnd 2f
cwph ph gnd 1f
cwokb okb gnd 2f
.ends vcc_det
