.subckt bias_gen pdn ibleed ib1 ib2 ib3 vcm vcc gnd

* POWER-DOWN COMPLEMENT
xminvp pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u      $ logic only, minimum area
xminvn pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.25p ad=0.25p ps=2u pd=2u  $ logic only, minimum area

* PTAT CORE
* Q1 against eight repeated Q2 instances gives VT ln(8) across rcore, about 54 mV at 27 C.
* Every npn13G2 has selft=0, because self-heating stalls ngspice at zero current and at -20 C, and at
* these currents it heats a device by less than 0.5 K.
xm3 pg pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u    $ long for matching and low CLM, Vsg 1.15 V at ss -20 C
xm4 na pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u    $ same as xm3
xmn1 na na qa gnd sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u      $ diode that sets the cascode gate one Vgs above Q1
xmn2 pg na qb gnd sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u      $ cascode holds Q2 collector near Vbe at every vcc
xq1 qa qa gnd gnd npn13G2 Nx=1 selft=0                                $ unit emitter
xq2a qb qa re gnd npn13G2 Nx=1 selft=0                                $ eight units, repeated for matching
xq2b qb qa re gnd npn13G2 Nx=1 selft=0
xq2c qb qa re gnd npn13G2 Nx=1 selft=0
xq2d qb qa re gnd npn13G2 Nx=1 selft=0
xq2e qb qa re gnd npn13G2 Nx=1 selft=0
xq2f qb qa re gnd npn13G2 Nx=1 selft=0
xq2g qb qa re gnd npn13G2 Nx=1 selft=0
xq2h qb qa re gnd npn13G2 Nx=1 selft=0
xrcore re gnd gnd rppd w=1u l=21.5u                                   $ 10 uA at 27 C

* START-UP
* The sense mirror beats the long pull-down only once the core carries current, and xms then turns off.
* Keep the pull-down well below the sense current at cold and high vcc, where a weaker sense leaves xms
* on and the core settles at a second, higher current.
xmsen sx pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u  $ same as xm3, 7.6 uA at slow_cold
xmweak sx pdn gnd gnd sg13_hv_nmos w=0.5u l=100u as=0.25p ad=0.25p ps=2u pd=2u $ at most 1.7 uA, even at ff -20 C 3.6 V
xms na sx vcc vcc sg13_hv_pmos w=1u l=2u as=0.5p ad=0.5p ps=3u pd=3u  $ kick into the Q1 branch

* OUTPUT MIRRORS
xmob ibleed pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u  $ same as xm3
xmo1 ib1 pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u     $ same as xm3
xmo2 ib2 pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u     $ same as xm3
xmo3 ib3 pg vcc vcc sg13_hv_pmos w=16u l=4u as=8p ad=8p ps=33u pd=33u     $ same as xm3

* VCM REFERENCE STACK
* vcm is taken from the stack itself, about 17 kohm at DC and the 2 pF below it at high frequency,
* since nothing draws DC current from vcm (gates only). A follower OTA here left every held operating
* point of csf_top to the luck of Newton's path (Design failures, Bias and reference).
xmostk vcm pg vcc vcc sg13_hv_pmos w=64u l=4u ng=4 as=32p ad=32p ps=132u pd=132u  $ four of xm3, 40 uA
xrstk vcm sd1 gnd rppd w=2u l=124u                                        $ a quarter of 12 times rcore, 0.65 V at 27 C
xqd1a sd1 sd1 sd2 gnd npn13G2 Nx=1 selft=0                                $ four unit emitters a diode, the density of the Gm stack
xqd1b sd1 sd1 sd2 gnd npn13G2 Nx=1 selft=0
xqd1c sd1 sd1 sd2 gnd npn13G2 Nx=1 selft=0
xqd1d sd1 sd1 sd2 gnd npn13G2 Nx=1 selft=0
xqd2a sd2 sd2 sw gnd npn13G2 Nx=1 selft=0
xqd2b sd2 sd2 sw gnd npn13G2 Nx=1 selft=0
xqd2c sd2 sd2 sw gnd npn13G2 Nx=1 selft=0
xqd2d sd2 sd2 sw gnd npn13G2 Nx=1 selft=0
xmsw sw pdn gnd gnd sg13_hv_nmos w=10u l=0.5u as=5p ad=5p ps=21u pd=21u   $ opens the stack in power-down, about 100 ohm, 4 mV at 40 uA
xccm vcm gnd cap_cmim w=36.5u l=36.5u                                     $ 2 pF, holds vcm against the gates' kicks above 5 MHz

* POWER-DOWN HOLDS
xhpg pg pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhsx sx pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhna na pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhqa qa pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch
xhqb qb pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch

* POWER-DOWN VCM DIVIDER
* Both ends are switched, so the divider draws nothing while the stack drives vcm.
xdvp dt pdn vcc vcc sg13_hv_pmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u       $ switch, small against 180 k
xrdt dt vcm gnd rhigh w=0.5u l=66u                                          $ 180 k, 10 uA at 3.6 V
xrdb vcm db gnd rhigh w=0.5u l=66u                                          $ same as xrdt
xdvn db pdb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.5p ad=0.5p ps=3u pd=3u    $ switch

* WIRE LOADS
cwpg pg gnd 30f      $ wire load, gate line to seven mirrors
cwna na gnd 10f      $ wire load
cwqa qa gnd 15f      $ wire load
cwvcm vcm gnd 50f    $ wire load, vcm runs to every block
cwbl ibleed gnd 20f  $ wire load
cwb1 ib1 gnd 20f     $ wire load
cwb2 ib2 gnd 20f     $ wire load
cwb3 ib3 gnd 20f     $ wire load

.ends bias_gen
