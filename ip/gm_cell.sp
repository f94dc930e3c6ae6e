* emitter-degenerated multitanh doublet
.subckt gm_cell inp inn outp outn vtune hold idle gnd

* PAIR A, 1:4
xqa1 outn inp ea1 gnd npn13G2 Nx=2 selft=0     ; small side, Nx 2 halves the current per emitter (re compression)
xqa2 outp inn ea2 gnd npn13G2 Nx=8 selft=0     ; 4x the small side sets the doublet offset
xda1 ea1 ea1 ta gnd npn13G2 Nx=2 selft=0       ; diode ratioed with its transistor, equal diodes lose 9 dB of IIP3
xda2 ea2 ea2 ta gnd npn13G2 Nx=8 selft=0

* PAIR B, 4:1
xqb1 outn inp eb1 gnd npn13G2 Nx=8 selft=0
xqb2 outp inn eb2 gnd npn13G2 Nx=2 selft=0
xdb1 eb1 eb1 tb gnd npn13G2 Nx=8 selft=0
xdb2 eb2 eb2 tb gnd npn13G2 Nx=2 selft=0

* TAILS, four gm_bias units per pair
xta1 ta vtune sa1 gnd npn13G2 Nx=1 selft=0     ; same unit as gm_bias Q1, 12.5 uA at the 20 MHz code
xta2 ta vtune sa2 gnd npn13G2 Nx=1 selft=0
xta3 ta vtune sa3 gnd npn13G2 Nx=1 selft=0
xta4 ta vtune sa4 gnd npn13G2 Nx=1 selft=0
xtb1 tb vtune sb1 gnd npn13G2 Nx=1 selft=0
xtb2 tb vtune sb2 gnd npn13G2 Nx=1 selft=0
xtb3 tb vtune sb3 gnd npn13G2 Nx=1 selft=0
xtb4 tb vtune sb4 gnd npn13G2 Nx=1 selft=0
xra1 sa1 gnd gnd rsil w=1u l=200u              ; 1.4 kohm unit, 35 mV at code 126 keeps 0.35 V for the tail
xra2 sa2 gnd gnd rsil w=1u l=200u
xra3 sa3 gnd gnd rsil w=1u l=200u
xra4 sa4 gnd gnd rsil w=1u l=200u
xrb1 sb1 gnd gnd rsil w=1u l=200u
xrb2 sb2 gnd gnd rsil w=1u l=200u
xrb3 sb3 gnd gnd rsil w=1u l=200u
xrb4 sb4 gnd gnd rsil w=1u l=200u

* TAIL HOLD
* With vtune at 0 the tail collectors float up to the bases less two small Vbe, 1.8 V at fast_hot
* after a power-down from operation. While idle is high they sit at the node load's hold instead.
xhta ta idle hold gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhtb tb idle hold gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS, estimated
cwop outp gnd 8f                               ; collector bus, two pairs
cwon outn gnd 8f
cwip inp gnd 6f                                ; base bus
cwin inn gnd 6f
cwta ta gnd 4f
cwtb tb gnd 4f
cwvt vtune gnd 10f                             ; vtune strap across eight tails
.ends gm_cell
