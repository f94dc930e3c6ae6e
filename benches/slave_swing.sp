slave lpf5 at code 126 with the full-scale input, run by benches/slave_swing.py

* SUPPLY AND BIAS
* The record starts from a supply ramp with uic, because the operating point fails at fast_hot.
* bias_gen gives vcm as in the macro, its current outputs sink into diodes as in the startup bench.
vcc vcc 0 pwl(0 0 1u {vdd})
vpdn pdn 0 pwl(0 0 1.2u 0 1.25u {vdd})
xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p

* CONTROL CURRENT
* Sourced from vcc as dac7 does, once bias_gen has started. 200.5 uA is the dac bench's code 126
* at tt with its 20 uA reference.
.param ictl=200.5u
ictl vcc ictl pwl(0 0 2u 0 2.2u {ictl})

* VGA AND ADC
* Full-scale input of the whole bench, 0.25 V peak differential at 5 MHz, from 4 us.
.param peak=0.25 freq=5e6 tstart=4u
bsig sig 0 v={peak}*sin(6.283185307*{freq}*(time-{tstart}))*(time > {tstart})
bvgap vgap 0 v=v(vcm)+0.5*v(sig)
bvgan vgan 0 v=v(vcm)-0.5*v(sig)
rvgap vgap inp 200
rvgan vgan inn 200
cadcp outp 0 2p
cadcn outn 0 2p

xslave inp inn outp outn ictl vcm vcc 0 pdn lpf5

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vcm) v(xslave.n4p) v(xslave.n4n) i(vcc)
