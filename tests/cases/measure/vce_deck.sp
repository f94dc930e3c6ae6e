vce_probes test deck
vcc vcc 0 3.3
vinp inp 0 2.0
vinn inn 0 1.9
ib vcc vb 20u
xdut inp inn outp outn vb vcc 0 amp
.end
