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

* LOOP COMPENSATION
* A plain 2 to 3 pF on iin leaves about 45 degrees at 200 uA, because Q2 driving the tail bases
* adds lag from 10 MHz up. The series resistor puts a zero under the crossover.
xrz iin cz gnd rppd w=2u l=6.7u                ; 900 ohm, zero near 90 MHz
xcc cz gnd cap_cmim w=36.5u l=36.5u            ; 2 pF, crossover 40 to 430 MHz over 20 to 200 uA

* Q2 BETA HELPER
xq2 c2 iin vtune gnd npn13G2 Nx=4 selft=0      ; drives up to 120 tail bases and Rbl
xm2c d2 vb c2 gnd sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u         ; cascode, wide for a Vgs close to Mref's
xmp1 d2 d2 vcc vcc sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.7u pd=32.7u        ; M1 senses Q2's collector current, wide so M2c keeps 0.4 V at slow_cold
xmp2 iin d2 vcc vcc sg13_hv_pmos w=0.5u l=22u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; M2 returns 1/700 of it, Q2's base current at a beta of 630 to 1000
xrbl vtune gnd gnd rppd w=0.5u l=38u           ; about 20 kohm, holds Q2 active at code 0
xcd vtune gnd cap_cmim w=20u l=20u             ; 0.6 pF, keeps helper noise off vtune

* CASCODE BIAS, Vgs and one Vbe above vtune
* The stack stands on vtune, so Q2 keeps about one Vbe of Vce at every code and corner, and about
* 1.2 V with no control current. Its 1 to 7 uA replaces part of Q2's emitter current.
xmref vb vb q4 gnd sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; near M2c's current density
xq4 q4 q4 vtune gnd npn13G2 Nx=1 selft=0       ; tracks Q2's Vbe
xmrb rbtop pdb vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the stack in power-down
xrb rbtop vb gnd rhigh w=0.5u l=100u           ; about 270 kohm, 1 uA at slow_cold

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
