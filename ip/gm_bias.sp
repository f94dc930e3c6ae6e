* npn tail mirror with beta helper and base-current return
.subckt gm_bias iin vtune vcc gnd pdn

* Q1, EIGHT UNITS AS THE TAILS
xq1a c1 vtune s1a gnd npn13G2 Nx=1 selft=0     ; eight repeated units average the 10% Is sigma
xq1b c1 vtune s1b gnd npn13G2 Nx=1 selft=0
xq1c c1 vtune s1c gnd npn13G2 Nx=1 selft=0
xq1d c1 vtune s1d gnd npn13G2 Nx=1 selft=0
xq1e c1 vtune s1e gnd npn13G2 Nx=1 selft=0
xq1f c1 vtune s1f gnd npn13G2 Nx=1 selft=0
xq1g c1 vtune s1g gnd npn13G2 Nx=1 selft=0
xq1h c1 vtune s1h gnd npn13G2 Nx=1 selft=0
xr1a s1a gnd gnd rsil w=1u l=200u              ; same rsil unit as each gm_cell tail
xr1b s1b gnd gnd rsil w=1u l=200u
xr1c s1c gnd gnd rsil w=1u l=200u
xr1d s1d gnd gnd rsil w=1u l=200u
xr1e s1e gnd gnd rsil w=1u l=200u
xr1f s1f gnd gnd rsil w=1u l=200u
xr1g s1g gnd gnd rsil w=1u l=200u
xr1h s1h gnd gnd rsil w=1u l=200u
xm1c iin iin c1 gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=6.1p ad=5.4p ps=49.4u pd=42.7u   ; cascode, iin sits at 2 Vbe so Q1 alone would see 1.7 V at -20 C

* Q2 BETA HELPER
xq2 c2 iin vtune gnd npn13G2 Nx=4 selft=0      ; drives up to 120 tail bases and Rbl
xm2c d2 vb c2 gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; holds Q2's collector near 1.5 V at any vcc
xmp1 d2 d2 vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; M1 senses Q2's collector current
xmp2 iin d2 vcc vcc sg13_hv_pmos w=0.5u l=32u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; M2 returns about 1/250 of it, Q2's base current
xrbl vtune gnd gnd rppd w=0.5u l=38u           ; about 20 kohm, holds Q2 active at code 0
xcd vtune gnd cap_cmim w=20u l=20u             ; 0.6 pF, keeps helper noise off vtune

* CASCODE BIAS, three Vbe
xq4a vb vb q4b gnd npn13G2 Nx=1 selft=0        ; Q4 stack, tracks the Vbe of Q1 and Q2
xq4b q4b q4b q4c gnd npn13G2 Nx=1 selft=0
xq4c q4c q4c gnd gnd npn13G2 Nx=1 selft=0
xmrb rbtop pdb vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the stack in power-down
xrb rbtop vb gnd rhigh w=0.5u l=200u           ; about 500 kohm, 2 to 3 uA

* POWER-DOWN
xmpi pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmni pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoff vtune pdb gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; stops the tails within ns
xmin iin pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; holds iin and c1 low
xmvb vb pdb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS, estimated
cwi iin gnd 15f
cwv vtune gnd 30f
cwb vb gnd 5f
.ends gm_bias
