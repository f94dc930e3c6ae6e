master biquad f0 at the locked control current
.include $ROOT/ip/phase_det.sp

* SUPPLIES AND BIAS
* vcm, the control current and the phase detector bias are the values that bias_gen and the
* locked loop give at each corner (corner parameters of the configuration).
vvcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
vvcm vcm 0 {vcm}
ictl vcc ictl {ictl}
ipd vcc ibpd {ibias_pd}

* INPUT, differential about vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5

xdut inp inn lpp lpn ictl vcm vcc 0 pdn biquad_master

* LOAD, the phase detector with its LO held at vcm
* An LO held at one end of its swing leaves no operating point at slow_cold.
xpd vcm vcm lpp lpn vcc vcc vcm vcc 0 ibpd pdn phase_det

* KLU and a 1 Gohm shunt on every node: with the default solver the operating point of the
* extracted netlist takes minutes at tt and fails at slow_cold and fast_hot. The shunt moves the
* schematic's peak by under 0.02% at each corner.
.option klu rshunt=1e9 reltol=1e-4
.save v(lpp) v(lpn)

.control
* Peak where the slope of the magnitude crosses zero, interpolated between 5 kHz steps
ac lin 201 1.4meg 2.4meg
let lp = v(lpp) - v(lpn)
let lp_db = db(lp)
let lp_deg = cph(lp)*180/pi
let lp_slope = deriv(lp_db)
meas ac f_peak when lp_slope=0 cross=1
meas ac peak_db find lp_db at=f_peak
meas ac f_90 when lp_deg=-90 cross=1
let f0_mhz = f_peak/1e6
let f90_mhz = f_90/1e6
echo f0_mhz = $&f0_mhz
echo f90_mhz = $&f90_mhz
echo peak_db = $&peak_db
.endc
.end
