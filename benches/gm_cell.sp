gm_cell transconductance and linear range at the low and high control current

* SUPPLY AND BIAS
* bias_gen gives vcm as in the macro. The control current comes from an ideal source into the
* slave's gm_bias, whose vtune drives the cell's eight tail units.
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p

ictl vcc ictl 20u
xgb ictl vtune vcc 0 pdn gm_bias

* INPUT AND OUTPUTS
* The node loads hold both sides at vcm in the slave, so the outputs sit on a copy of vcm.
* Copies keep the test currents off vcm, which is a 17 kohm node.
vdiff vd 0 0
binp inp 0 v=v(vcm)+0.5*v(vd)
binn inn 0 v=v(vcm)-0.5*v(vd)
evcm vcmo 0 vcm 0 1
voutp vcmo outp 0
voutn vcmo outn 0

xdut inp inn outp outn vtune 0 0 0 gm_cell

.save i(voutp) i(voutn) v(vd) v(vcm)

.control
* The sweep steps over 0 V, so the compression ratio below never divides by zero.
set currents = ( 20u 200u )
set labels = ( lo hi )
let k = 1
while k le 2
  set label = $labels[$&k]
  alter ictl dc = $currents[$&k]
  dc vdiff -0.401 0.401 0.002

  * TRANSCONDUCTANCE, current into outn less outp
  let iout = i(voutn) - i(voutp)
  let gm = deriv(iout)
  meas dc gm0 find gm at=0 > /dev/null
  meas dc vcm_now find v(vcm) at=0 > /dev/null

  * LINEAR RANGE, 1% short of gm0 times the input
  let ratio = iout/(gm0*v(vd))
  meas dc range when ratio=0.99 cross=last > /dev/null
  let gm_us = gm0*1e6
  let range_mv = range*1e3
  echo gm_{$label}_us = $&gm_us
  echo linear_{$label}_mv = $&range_mv
  let k = k + 1
end
echo vcm_v = $&vcm_now
.endc

.end
