* slave, 5th-order Butterworth leapfrog, node-scaled
.subckt lpf5 inp inn outp outn ictl vcm vcc gnd pdn

* INPUT ATTENUATOR, 2 with the VGA's 200 ohm per side
xrat inp inn gnd rppd w=4u l=5.6u               ; about 400 ohm, the input cells see half the input

* BIAS
xbias ictl vtune vcc gnd pdn gm_bias

* IDLE DETECTOR
xidle idle ictl vtune vcc gnd pdn idle_det

* NODE 1, input and source termination
xgin1 inp inn n1p n1n vtune hold1 idle gnd gm_cell      ; two input cells make up for the attenuator
xgin2 inp inn n1p n1n vtune hold1 idle gnd gm_cell
xg11 n1p n1n n1n n1p vtune hold1 idle gnd gm_cell
xg12 n2p n2n n1n n1p vtune hold1 idle gnd gm_cell
xl1 n1p n1n vcm vtune vcc gnd pdn idle hold1 node_load cells=4

* NODE 2
xg21 n1p n1n n2p n2n vtune hold2 idle gnd gm_cell
xg23 n3p n3n n2n n2p vtune hold2 idle gnd gm_cell
xl2 n2p n2n vcm vtune vcc gnd pdn idle hold2 node_load cells=2

* NODE 3
xg32 n2p n2n n3p n3n vtune hold3 idle gnd gm_cell
xg34 n4p n4n n3n n3p vtune hold3 idle gnd gm_cell
xl3 n3p n3n vcm vtune vcc gnd pdn idle hold3 node_load cells=2

* NODE 4, at the output's level
xg43a n3p n3n n4p n4n vtune hold4 idle gnd gm_cell
xg43b n3p n3n n4p n4n vtune hold4 idle gnd gm_cell
xg45a outp outn n4n n4p vtune hold4 idle gnd gm_cell     ; two cells, the output node is scaled down by 2
xg45b outp outn n4n n4p vtune hold4 idle gnd gm_cell
xl4 n4p n4n vcm vtune vcc gnd pdn idle hold4 node_load cells=4    ; xg43a, xg43b, xg45a and xg45b

* NODE 5, output and load termination
* The output node swings at the input cells' level, at the cost of 6 dB of passband gain. At twice
* that level the full-scale input overdrives xg55 and xg45, the node loses its termination and
* swings to 0.5 V a side, which put the xg54 pairs at 1.52 V Vce at tt and 1.61 V at slow_cold.
xg54 n4p n4n outp outn vtune hold5 idle gnd gm_cell      ; one cell, half the drive from node 4
xg55 outp outn outn outp vtune hold5 idle gnd gm_cell
xl5 outp outn vcm vtune vcc gnd pdn idle hold5 node_load cells=2   ; xg54 and xg55

* INTEGRATING CAPACITORS, 0.5 pF units, less the loads' own and the ADC's 2 pF a side
xcn1_1 n1p n1n cap_unit
xcn1_2 n1p n1n cap_unit
xcn1_3 n1p n1n cap_unit
xcn2_1 n2p n2n cap_unit
xcn2_2 n2p n2n cap_unit
xcn2_3 n2p n2n cap_unit
xcn2_4 n2p n2n cap_unit
xcn2_5 n2p n2n cap_unit
xcn2_6 n2p n2n cap_unit
xcn2_7 n2p n2n cap_unit
xcn3_1 n3p n3n cap_unit
xcn3_2 n3p n3n cap_unit
xcn3_3 n3p n3n cap_unit
xcn3_4 n3p n3n cap_unit
xcn3_5 n3p n3n cap_unit
xcn3_6 n3p n3n cap_unit
xcn3_7 n3p n3n cap_unit
xcn3_8 n3p n3n cap_unit
xcn3_9 n3p n3n cap_unit
xcn4_1 n4p n4n cap_unit
xcn4_2 n4p n4n cap_unit
xcn4_3 n4p n4n cap_unit
xcn4_4 n4p n4n cap_unit
xcn4_5 n4p n4n cap_unit
xcn4_6 n4p n4n cap_unit
xcn4_7 n4p n4n cap_unit
xcn4_8 n4p n4n cap_unit
xcn4_9 n4p n4n cap_unit
xcn4_10 n4p n4n cap_unit
xcn4_11 n4p n4n cap_unit
xcn4_12 n4p n4n cap_unit
xcn4_13 n4p n4n cap_unit
xcn4_14 n4p n4n cap_unit
xcn4_15 n4p n4n cap_unit

* WIRE LOADS, estimated
cwn1p n1p gnd 25f
cwn1n n1n gnd 25f
cwn2p n2p gnd 25f
cwn2n n2n gnd 25f
cwn3p n3p gnd 25f
cwn3n n3n gnd 25f
cwn4p n4p gnd 25f
cwn4n n4n gnd 25f
cwoutp outp gnd 40f                             ; output route to the ADC
cwoutn outn gnd 40f
.ends lpf5
