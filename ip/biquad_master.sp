* master biquad, Q 2, f0 locked to the reference
.subckt biquad_master inp inn lpp lpn ictl vcm vcc gnd pdn

* BIAS
xbias ictl vtune vcc gnd pdn gm_bias

* IDLE DETECTOR
xidle idle ictl vtune vcc gnd pdn idle_det

* CELLS, Gmin = GmT = 1 and Gm1 = Gm2 = 2 units at the slave's density at code 56
xgin inp inn bpp bpn vtune holdb idle gnd gm_cell       ; input, dc gain 0.5 keeps both nodes near 25 mV
xgt bpp bpn bpn bpp vtune holdb idle gnd gm_cell        ; damping, Q = Gm1/GmT = 2
xg1a lpp lpn bpn bpp vtune holdb idle gnd gm_cell       ; feedback from the low-pass node
xg1b lpp lpn bpn bpp vtune holdb idle gnd gm_cell
xg2a bpp bpn lpp lpn vtune holdl idle gnd gm_cell       ; forward into the low-pass node
xg2b bpp bpn lpp lpn vtune holdl idle gnd gm_cell

* NODE LOADS
xlbp bpp bpn vcm vtune vcc gnd pdn idle holdb node_load cells=4
xllp lpp lpn vcm vtune vcc gnd pdn idle holdl node_load cells=2

* INTEGRATING CAPACITORS, 96 units of 0.5 pF a node for 2 MHz at 100 uA
xcbp1 bpp bpn cap_unit
xcbp2 bpp bpn cap_unit
xcbp3 bpp bpn cap_unit
xcbp4 bpp bpn cap_unit
xcbp5 bpp bpn cap_unit
xcbp6 bpp bpn cap_unit
xcbp7 bpp bpn cap_unit
xcbp8 bpp bpn cap_unit
xcbp9 bpp bpn cap_unit
xcbp10 bpp bpn cap_unit
xcbp11 bpp bpn cap_unit
xcbp12 bpp bpn cap_unit
xcbp13 bpp bpn cap_unit
xcbp14 bpp bpn cap_unit
xcbp15 bpp bpn cap_unit
xcbp16 bpp bpn cap_unit
xcbp17 bpp bpn cap_unit
xcbp18 bpp bpn cap_unit
xcbp19 bpp bpn cap_unit
xcbp20 bpp bpn cap_unit
xcbp21 bpp bpn cap_unit
xcbp22 bpp bpn cap_unit
xcbp23 bpp bpn cap_unit
xcbp24 bpp bpn cap_unit
xcbp25 bpp bpn cap_unit
xcbp26 bpp bpn cap_unit
xcbp27 bpp bpn cap_unit
xcbp28 bpp bpn cap_unit
xcbp29 bpp bpn cap_unit
xcbp30 bpp bpn cap_unit
xcbp31 bpp bpn cap_unit
xcbp32 bpp bpn cap_unit
xcbp33 bpp bpn cap_unit
xcbp34 bpp bpn cap_unit
xcbp35 bpp bpn cap_unit
xcbp36 bpp bpn cap_unit
xcbp37 bpp bpn cap_unit
xcbp38 bpp bpn cap_unit
xcbp39 bpp bpn cap_unit
xcbp40 bpp bpn cap_unit
xcbp41 bpp bpn cap_unit
xcbp42 bpp bpn cap_unit
xcbp43 bpp bpn cap_unit
xcbp44 bpp bpn cap_unit
xcbp45 bpp bpn cap_unit
xcbp46 bpp bpn cap_unit
xcbp47 bpp bpn cap_unit
xcbp48 bpp bpn cap_unit
xcbp49 bpp bpn cap_unit
xcbp50 bpp bpn cap_unit
xcbp51 bpp bpn cap_unit
xcbp52 bpp bpn cap_unit
xcbp53 bpp bpn cap_unit
xcbp54 bpp bpn cap_unit
xcbp55 bpp bpn cap_unit
xcbp56 bpp bpn cap_unit
xcbp57 bpp bpn cap_unit
xcbp58 bpp bpn cap_unit
xcbp59 bpp bpn cap_unit
xcbp60 bpp bpn cap_unit
xcbp61 bpp bpn cap_unit
xcbp62 bpp bpn cap_unit
xcbp63 bpp bpn cap_unit
xcbp64 bpp bpn cap_unit
xcbp65 bpp bpn cap_unit
xcbp66 bpp bpn cap_unit
xcbp67 bpp bpn cap_unit
xcbp68 bpp bpn cap_unit
xcbp69 bpp bpn cap_unit
xcbp70 bpp bpn cap_unit
xcbp71 bpp bpn cap_unit
xcbp72 bpp bpn cap_unit
xcbp73 bpp bpn cap_unit
xcbp74 bpp bpn cap_unit
xcbp75 bpp bpn cap_unit
xcbp76 bpp bpn cap_unit
xcbp77 bpp bpn cap_unit
xcbp78 bpp bpn cap_unit
xcbp79 bpp bpn cap_unit
xcbp80 bpp bpn cap_unit
xcbp81 bpp bpn cap_unit
xcbp82 bpp bpn cap_unit
xcbp83 bpp bpn cap_unit
xcbp84 bpp bpn cap_unit
xcbp85 bpp bpn cap_unit
xcbp86 bpp bpn cap_unit
xcbp87 bpp bpn cap_unit
xcbp88 bpp bpn cap_unit
xcbp89 bpp bpn cap_unit
xcbp90 bpp bpn cap_unit
xcbp91 bpp bpn cap_unit
xcbp92 bpp bpn cap_unit
xcbp93 bpp bpn cap_unit
xcbp94 bpp bpn cap_unit
xcbp95 bpp bpn cap_unit
xcbp96 bpp bpn cap_unit

xclp1 lpp lpn cap_unit
xclp2 lpp lpn cap_unit
xclp3 lpp lpn cap_unit
xclp4 lpp lpn cap_unit
xclp5 lpp lpn cap_unit
xclp6 lpp lpn cap_unit
xclp7 lpp lpn cap_unit
xclp8 lpp lpn cap_unit
xclp9 lpp lpn cap_unit
xclp10 lpp lpn cap_unit
xclp11 lpp lpn cap_unit
xclp12 lpp lpn cap_unit
xclp13 lpp lpn cap_unit
xclp14 lpp lpn cap_unit
xclp15 lpp lpn cap_unit
xclp16 lpp lpn cap_unit
xclp17 lpp lpn cap_unit
xclp18 lpp lpn cap_unit
xclp19 lpp lpn cap_unit
xclp20 lpp lpn cap_unit
xclp21 lpp lpn cap_unit
xclp22 lpp lpn cap_unit
xclp23 lpp lpn cap_unit
xclp24 lpp lpn cap_unit
xclp25 lpp lpn cap_unit
xclp26 lpp lpn cap_unit
xclp27 lpp lpn cap_unit
xclp28 lpp lpn cap_unit
xclp29 lpp lpn cap_unit
xclp30 lpp lpn cap_unit
xclp31 lpp lpn cap_unit
xclp32 lpp lpn cap_unit
xclp33 lpp lpn cap_unit
xclp34 lpp lpn cap_unit
xclp35 lpp lpn cap_unit
xclp36 lpp lpn cap_unit
xclp37 lpp lpn cap_unit
xclp38 lpp lpn cap_unit
xclp39 lpp lpn cap_unit
xclp40 lpp lpn cap_unit
xclp41 lpp lpn cap_unit
xclp42 lpp lpn cap_unit
xclp43 lpp lpn cap_unit
xclp44 lpp lpn cap_unit
xclp45 lpp lpn cap_unit
xclp46 lpp lpn cap_unit
xclp47 lpp lpn cap_unit
xclp48 lpp lpn cap_unit
xclp49 lpp lpn cap_unit
xclp50 lpp lpn cap_unit
xclp51 lpp lpn cap_unit
xclp52 lpp lpn cap_unit
xclp53 lpp lpn cap_unit
xclp54 lpp lpn cap_unit
xclp55 lpp lpn cap_unit
xclp56 lpp lpn cap_unit
xclp57 lpp lpn cap_unit
xclp58 lpp lpn cap_unit
xclp59 lpp lpn cap_unit
xclp60 lpp lpn cap_unit
xclp61 lpp lpn cap_unit
xclp62 lpp lpn cap_unit
xclp63 lpp lpn cap_unit
xclp64 lpp lpn cap_unit
xclp65 lpp lpn cap_unit
xclp66 lpp lpn cap_unit
xclp67 lpp lpn cap_unit
xclp68 lpp lpn cap_unit
xclp69 lpp lpn cap_unit
xclp70 lpp lpn cap_unit
xclp71 lpp lpn cap_unit
xclp72 lpp lpn cap_unit
xclp73 lpp lpn cap_unit
xclp74 lpp lpn cap_unit
xclp75 lpp lpn cap_unit
xclp76 lpp lpn cap_unit
xclp77 lpp lpn cap_unit
xclp78 lpp lpn cap_unit
xclp79 lpp lpn cap_unit
xclp80 lpp lpn cap_unit
xclp81 lpp lpn cap_unit
xclp82 lpp lpn cap_unit
xclp83 lpp lpn cap_unit
xclp84 lpp lpn cap_unit
xclp85 lpp lpn cap_unit
xclp86 lpp lpn cap_unit
xclp87 lpp lpn cap_unit
xclp88 lpp lpn cap_unit
xclp89 lpp lpn cap_unit
xclp90 lpp lpn cap_unit
xclp91 lpp lpn cap_unit
xclp92 lpp lpn cap_unit
xclp93 lpp lpn cap_unit
xclp94 lpp lpn cap_unit
xclp95 lpp lpn cap_unit
xclp96 lpp lpn cap_unit

* WIRE LOADS, estimated
cwbpp bpp gnd 60f                                ; straps across the capacitor array
cwbpn bpn gnd 60f
cwlpp lpp gnd 60f
cwlpn lpn gnd 60f
.ends biquad_master
