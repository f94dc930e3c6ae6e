* leaf cells for the vce_probes test

.subckt pair inp inn outp outn tail gnd
xqa outp inp tail gnd npn13G2 Nx=2 selft=0
xqb outn inn tail gnd npn13G2 Nx=2 selft=0
.ends pair

.subckt tailcell tail vb gnd
xqt tail vb emit gnd npn13G2
+ Nx=4 selft=0
rdeg emit gnd 500
xm1 vb vb gnd gnd sg13_hv_nmos w=1u l=1u as=0.5p ad=0.5p ps=3u pd=3u
.ends tailcell
