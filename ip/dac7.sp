.subckt dac7 ref_lo ref_hi iout m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 vcc gnd pdn

* REF_LO DIODE, 14 UNITS
* Each weight is one multi-finger PMOS over one wide rppd. Their mismatch scales with area in this
* kit, so a weight has the statistics of its repeated units.
xmdl ref_lo ref_lo sdl vcc sg13_hv_pmos w=112u l=2u ng=14 as=38.08p ad=38.08p ps=233.5u pd=233.5u   ; unit W/L 4 puts the pin 1.07 V below vcc at slow_cold, 1.32 V at 2x current; 83 kohm a unit is 3.9 VT at 85 C
xrdl vcc sdl gnd rppd w=7u l=160u   ; 14 unit degenerations in parallel, same area

* REF_HI DIODE, 141 UNITS
xmdh ref_hi ref_hi sdh vcc sg13_hv_pmos w=1128u l=2u ng=141 as=383.5p ad=383.5p ps=2352u pd=2352u   ; same unit as xmdl, so one unit carries ref_hi/141, one LSB
xrdh vcc sdh gnd rppd w=70.5u l=160u   ; 141 unit degenerations in parallel, same area

* OFFSET, 14 UNITS ON REF_LO
xmol iout ref_lo sol vcc sg13_hv_pmos w=112u l=2u ng=14 as=38.08p ad=38.08p ps=233.5u pd=233.5u   ; copies ref_lo into iout
xrol vcc sol gnd rppd w=7u l=160u   ; 14 unit degenerations in parallel, same area

* CODE UNITS ON REF_HI
* m0, 16 units
xmm0 iout gm0 sm0 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm0 vcc sm0 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m1, 16 units
xmm1 iout gm1 sm1 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm1 vcc sm1 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m2, 16 units
xmm2 iout gm2 sm2 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm2 vcc sm2 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m3, 16 units
xmm3 iout gm3 sm3 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm3 vcc sm3 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m4, 16 units
xmm4 iout gm4 sm4 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm4 vcc sm4 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m5, 16 units
xmm5 iout gm5 sm5 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm5 vcc sm5 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* m6, 16 units
xmm6 iout gm6 sm6 vcc sg13_hv_pmos w=128u l=2u ng=16 as=43.52p ad=43.52p ps=266.9u pd=266.9u   ; same unit as xmdh
xrm6 vcc sm6 gnd rppd w=8u l=160u   ; 16 unit degenerations in parallel, same area
* l3, 8 units
xml3 iout gl3 sl3 vcc sg13_hv_pmos w=64u l=2u ng=8 as=21.76p ad=21.76p ps=133.4u pd=133.4u   ; same unit as xmdh
xrl3 vcc sl3 gnd rppd w=4u l=160u   ; 8 unit degenerations in parallel, same area
* l2, 4 units
xml2 iout gl2 sl2 vcc sg13_hv_pmos w=32u l=2u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u   ; same unit as xmdh
xrl2 vcc sl2 gnd rppd w=2u l=160u   ; 4 unit degenerations in parallel, same area
* l1, 2 units
xml1 iout gl1 sl1 vcc sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u   ; same unit as xmdh
xrl1 vcc sl1 gnd rppd w=1u l=160u   ; 2 unit degenerations in parallel, same area
* l0, 1 unit
xml0 iout gl0 sl0 vcc sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; same unit as xmdh
xrl0 vcc sl0 gnd rppd w=0.5u l=160u   ; same as one xrdh unit

* GATE SWITCHES
* The unit gates are switched rather than the drains, so an off unit carries nothing and the
* supply stays at ref_lo + ref_hi + iout. Each segment's inverter gives the pass gate its complement.
* A segment turns on within ns. It turns off over about 100 ns: a copy of ref_lo lifts its gates
* at a set rate, and a strong pull-up holds them at vcc only after a slow inverter has let it on.
* The slave's tails follow the control current at once and the node loads follow it through their
* common-mode loops, so a faster fall at a step down would lift the summed nodes, and the npn13G2
* tails below them, beyond 1.5 V. In DC the strong pull-up is on, so an off segment's gates sit at
* vcc through 1/0.5 um.
xmim0p m0b m0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum size, drives one pass gate
xmim0n m0b m0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum size
xmpm0 gm0 m0b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries gate charge only, never DC
xmkm0 km0 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; a copy of ref_lo, 1.4 to 2.1 uA, lifts the gates at a set rate
xmcm0 gm0 m0 km0 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; connects it the moment the line falls
xmsm0p m0s m0b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; m0s rises within ns when the segment turns on
xmsm0n m0s m0b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; and falls 1 V in 0.2 to 0.4 us when it turns off
xcsm0 m0s gnd cap_cmim w=14u l=14u   ; 0.29 pF, sets that fall with xmsm0n
xmum0 gm0 m0s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; then holds the off segment's gates at vcc
xmim1p m1b m1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim1n m1b m1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm1 gm1 m1b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm1 km1 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm1 gm1 m1 km1 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm1p m1s m1b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm1n m1s m1b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm1 m1s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum1 gm1 m1s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim2p m2b m2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim2n m2b m2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm2 gm2 m2b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm2 km2 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm2 gm2 m2 km2 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm2p m2s m2b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm2n m2s m2b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm2 m2s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum2 gm2 m2s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim3p m3b m3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim3n m3b m3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm3 gm3 m3b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm3 km3 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm3 gm3 m3 km3 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm3p m3s m3b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm3n m3s m3b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm3 m3s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum3 gm3 m3s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim4p m4b m4 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim4n m4b m4 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm4 gm4 m4b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm4 km4 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm4 gm4 m4 km4 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm4p m4s m4b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm4n m4s m4b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm4 m4s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum4 gm4 m4s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim5p m5b m5 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim5n m5b m5 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm5 gm5 m5b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm5 km5 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm5 gm5 m5 km5 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm5p m5s m5b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm5n m5s m5b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm5 m5s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum5 gm5 m5s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmim6p m6b m6 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmim6n m6b m6 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpm6 gm6 m6b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkm6 km6 ref_lo vcc vcc sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmkm0
xmcm6 gm6 m6 km6 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsm6p m6s m6b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsm6n m6s m6b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsm6 m6s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmum6 gm6 m6s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil3p l3b l3 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil3n l3b l3 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl3 gl3 l3b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkl3 kl3 ref_lo vcc vcc sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L scaled to the segment's 8 units
xmcl3 gl3 l3 kl3 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsl3p l3s l3b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsl3n l3s l3b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsl3 l3s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmul3 gl3 l3s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil2p l2b l2 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil2n l2b l2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl2 gl2 l2b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkl2 kl2 ref_lo vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L scaled to the segment's 4 units
xmcl2 gl2 l2 kl2 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsl2p l2s l2b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsl2n l2s l2b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsl2 l2s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmul2 gl2 l2s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil1p l1b l1 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil1n l1b l1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl1 gl1 l1b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkl1 kl1 ref_lo vcc vcc sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L scaled to the segment's 2 units
xmcl1 gl1 l1 kl1 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsl1p l1s l1b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsl1n l1s l1b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsl1 l1s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmul1 gl1 l1s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0
xmil0p l0b l0 vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmim0p
xmil0n l0b l0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmim0n
xmpl0 gl0 l0b ref_hi vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same as xmpm0
xmkl0 kl0 ref_lo vcc vcc sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L scaled to the segment's 1 unit
xmcl0 gl0 l0 kl0 vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmcm0
xmsl0p l0s l0b vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmsm0p
xmsl0n l0s l0b gnd gnd sg13_hv_nmos w=0.5u l=120u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xmsm0n
xcsl0 l0s gnd cap_cmim w=14u l=14u   ; same as xcsm0
xmul0 gl0 l0s vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; same as xmum0

* POWER-DOWN
* Both reference pins are pulled to vcc, which turns off every unit and holds every gate.
xmpdl ref_lo pdn vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; overrides the diode bank if vi_conv still sinks
xmpdh ref_hi pdn vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; twice xmpdl for the larger reference

* WIRE LOADS, estimated
cwl ref_lo gnd 50f
cwh ref_hi gnd 200f
cwo iout gnd 100f
cwgm0 gm0 gnd 42f
cwgm1 gm1 gnd 42f
cwgm2 gm2 gnd 42f
cwgm3 gm3 gnd 42f
cwgm4 gm4 gnd 42f
cwgm5 gm5 gnd 42f
cwgm6 gm6 gnd 42f
cwgl3 gl3 gnd 26f
cwgl2 gl2 gnd 18f
cwgl1 gl1 gnd 14f
cwgl0 gl0 gnd 12f
.ends dac7
