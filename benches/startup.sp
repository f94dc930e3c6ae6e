startup of bias_gen from a vcc ramp and power-down release

* SUPPLY AND POWER-DOWN
* vcc ramps over 10 us with pdn held low, and pdn is released at 12 us through 2 k.
vvcc vcc 0 pwl(0 0 10u {vdd})
vpdn pdsrc 0 pwl(0 0 12u 0 12.02u {vdd})
rpdn pdsrc pdn 2k
cpdn pdn 0 50f

xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen

* LOADS
* Each output sinks into a diode-connected npn13G2, as at its consumer. selft=0 avoids the
* self-heating stall of ngspice at zero current and -20 C.
vpbl ibleed nbl 0
xqbl nbl nbl 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p  $ gates hanging on vcm across the macro

.option method=gear reltol=1e-4
.save i(vpbl) v(vcm) v(pdn) v(vcc)

.control
tran 2n 30u
meas tran vcm_pd_v find v(vcm) at=11.9u
meas tran vcm_v find v(vcm) at=30u
meas tran ifinal find i(vpbl) at=30u > /dev/null
meas tran vfinal find v(vcc) at=30u > /dev/null
let vhalf = vfinal/2
meas tran trelease when v(pdn)=$&vhalf rise=1 > /dev/null
let ithreshold = 0.95*ifinal
meas tran tsettled when i(vpbl)=$&ithreshold cross=last > /dev/null
let start_us = (tsettled - trelease)*1e6
let ibleed_ua = ifinal*1e6
echo start_us = $&start_us
echo ibleed_ua = $&ibleed_ua
.endc

.end
