.subckt ref_driver clk sqp sqn lop lon vcm vcc vddd gnd ibias pdn

* POWER-DOWN COMPLEMENT
xminvp pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u      $ logic only, minimum area
xminvn pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.25p ad=0.25p ps=2u pd=2u  $ logic only, minimum area

* BIAS
xmb ibias ibias gnd gnd sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u       $ input diode, about 1 V at 10 uA
xmnp pbl ibias gnd gnd sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u        $ half of ibias for the pull-up bias
xmpb pbl pbl vcc vcc sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u          $ diode for the pull-up mirror

* LEVEL SHIFT
* The clk input is a wide hv NMOS because at 1.08 V and -20 C it is only just above threshold.
xmin xs clk gnd gnd sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u     $ pulls xs down well past the 20 uA pull-up
xmpu xs pbl vcc vcc sg13_hv_pmos w=16u l=2u as=8p ad=8p ps=33u pd=33u       $ four times xmpb, 20 uA
xi1p ys xs vcc vcc sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u         $ small load on xs
xi1n ys xs gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u     $ small load on xs
xi2p zs ys vcc vcc sg13_hv_pmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u         $ drives one switch gate
xi2n zs ys gnd gnd sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u         $ drives one switch gate

* LO SWITCH
* ys is high while clk is high, so the tail current is drawn from drn and drp (and lop) goes high.
xmsp drp zs tl gnd sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u         $ hard switch, gate swings to vcc
xmsn drn ys tl gnd sg13_hv_nmos w=4u l=0.5u as=2p ad=2p ps=9u pd=9u         $ same as xmsp
xmtl tl ibias gnd gnd sg13_hv_nmos w=24u l=2u as=12p ad=12p ps=49u pd=49u   $ six times xmb, 60 uA

* LOADS AND COMMON-MODE LOOP
* The output common mode is the dominant pole and pcm the second, near 20 MHz. The error pair's
* degeneration and the capacitor on sqc keep the crossover at 5 to 7 MHz, well below it.
xmlp drp pcm vcc vcc sg13_hv_pmos w=40u l=2u as=20p ad=20p ps=81u pd=81u    $ 2.5 times xmdc, half the tail
xmln drn pcm vcc vcc sg13_hv_pmos w=40u l=2u as=20p ad=20p ps=81u pd=81u    $ same as xmlp
xmdc pcm pcm vcc vcc sg13_hv_pmos w=16u l=2u as=8p ad=8p ps=33u pd=33u      $ mirror master on the vcm side, wide to keep the pcm pole high
xmdx px px vcc vcc sg13_hv_pmos w=16u l=2u as=8p ad=8p ps=33u pd=33u        $ matches the drain of xmea
xmea pcm vcm sa gnd sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u         $ error pair
xmeb px sqc sb gnd sg13_hv_nmos w=8u l=1u as=4p ad=4p ps=17u pd=17u          $ same as xmea
xrsa sa te gnd rppd w=1u l=77u                                               $ degeneration, about 20 k
xrsb sb te gnd rppd w=1u l=77u                                               $ same as xrsa
xmte te ibias gnd gnd sg13_hv_nmos w=10u l=2u as=5p ad=5p ps=21u pd=21u       $ 2.5 times xmb, trimmed so that sqc sits within 11 mV of vcm

* ATTENUATOR
* Each arm is rhigh in series with rppd, so that the PTAT bias times the arm stays flat over temperature.
* The arms set the LO swing and divide it by 20 for sq, and sqc is the common mode that the loop holds at vcm.
xr1ph drp r1p gnd rhigh w=1u l=2.43u    $ 3.75 k
xr1pp r1p sqp gnd rppd w=1u l=9.2u      $ 2.43 k
xr2ph sqp r2p gnd rhigh w=4u l=0.44u    $ about 200 ohm
xr2pp r2p sqc gnd rppd w=2u l=0.84u     $ about 130 ohm
xr2nh sqn r2n gnd rhigh w=4u l=0.44u    $ same as xr2ph
xr2np r2n sqc gnd rppd w=2u l=0.84u     $ same as xr2pp
xr1nh drn r1n gnd rhigh w=1u l=2.43u    $ same as xr1ph
xr1np r1n sqn gnd rppd w=1u l=9.2u      $ same as xr1pp

* COMMON-MODE COMPENSATION
* The centre tap carries no differential signal, so this capacitor slows the common mode only.
xccm sqc gnd cap_cmim w=31.6u l=31.6u   $ 1.5 pF, 66 to 70 degrees of margin

* LO LEVEL SHIFT
* The LO outputs sit a resistor drop below drp and drn, whose common mode the loop holds at vcm,
* so the quad in phase_det gains the drop in Vce at slow_cold and sq stays at vcm. A PTAT sink over
* rhigh makes the drop largest cold, where the quad needs it, and smallest hot, where the lower
* pair does. The matched source on drp and drn returns the sink current, so the common-mode loop
* does not see it. The capacitors carry the LO edges past the resistors.
xrsp drp lop gnd rhigh w=1u l=38u       $ about 60 k, 0.31 V at slow_cold, 0.29 V at tt, 0.25 V at fast_hot
xrsn drn lon gnd rhigh w=1u l=38u       $ same as xrsp
xcsp drp lop cap_cmim w=25.8u l=25.8u   $ 1 pF, ten times the quad and replica bases on lop
xcsn drn lon cap_cmim w=25.8u l=25.8u   $ same as xcsp
xmkp lop ibias gnd gnd sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u      $ same as xmnp, half of ibias
xmkn lon ibias gnd gnd sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u      $ same as xmnp
xmrp drp pbl vcc vcc sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u        $ same as xmpb, returns the sink current
xmrn drn pbl vcc vcc sg13_hv_pmos w=4u l=2u as=2p ad=2p ps=9u pd=9u        $ same as xmpb

* POWER-DOWN HOLDS
xhnb ibias pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u $ switch
xhpbl pbl pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u  $ switch
xhpcm pcm pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u  $ switch
xhpx px pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhxs xs pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhsqc sqc pdb vcm gnd sg13_hv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u      $ ties every output to vcm through the arms

* WIRE LOADS
cwlop lop gnd 30f   $ wire load
cwlon lon gnd 30f   $ wire load
cwdrp drp gnd 10f   $ wire load
cwdrn drn gnd 10f   $ wire load
cwsqp sqp gnd 30f   $ wire load
cwsqn sqn gnd 30f   $ wire load
cwys ys gnd 10f     $ wire load
cwzs zs gnd 10f     $ wire load
cwxs xs gnd 5f      $ wire load

.ends ref_driver
