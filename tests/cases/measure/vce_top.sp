* non-leaf level for the vce_probes test

.subckt amp inp inn outp outn vb vcc gnd
xp inp inn outp outn tail gnd pair
xt tail vb gnd tailcell
rlp vcc outp 2k  $ load
rln vcc outn 2k  $ load
.ends amp
