phase_det DC output current against the phase of its inputs, and its largest Vce

* SUPPLY AND BIAS
* bias_gen gives vcm and the detector's bias (ib2) as in the macro.
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p

* LO, 300 mV differential square about vcm at 2 MHz
* Its edges are centred on 0, 250 and 500 ns, so the LO's fundamental has zero phase.
.param fref=2e6 phase=-90 peak=0.025
vlo lo 0 pulse(1 -1 247.5n 5n 5n 245n 500n)
blop lop 0 v=v(vcm)+0.15*v(lo)
blon lon 0 v=v(vcm)-0.15*v(lo)

* SIGNAL, the master's low-pass output, 25 mV peak differential
bsp sp 0 v=v(vcm)+0.5*{peak}*sin(6.283185307*{fref}*time+{phase}*3.141592654/180)
bsn sn 0 v=v(vcm)-0.5*{peak}*sin(6.283185307*{fref}*time+{phase}*3.141592654/180)

* OUTPUTS at the integrator's input level
vop ioutp 0 {vdd-1}
von ioutn 0 {vdd-1}

xdut lop lon sp sn ioutp ioutn vcm vcc 0 ib2 pdn phase_det

.option method=gear reltol=1e-4
.save i(vop) i(von) v(vcm)
.save v(xdut.fc) v(xdut.fp) v(xdut.fn) v(xdut.cpa) v(xdut.cna) v(xdut.ep) v(xdut.en)
.save v(xdut.qp) v(xdut.qn) v(xdut.rc) v(xdut.rd) v(xdut.re)

.control
* PHASE STEPS, signal against the LO
* The loop locks where the low-pass output lags the LO by 90 degrees. Figures are kept in
* variables, because every run starts a new plot.
set phases = ( 0 -100 -90 -80 )
set labels = ( 0 m100 m90 m80 )
set collectors = ( fc fc cpa cna qp qn qn qp rc rd )
set emitters = ( fp fn ep en cpa cpa cna cna re re )
set vce_max = 0
let k = 1
while k le 4
  set label = $labels[$&k]
  alterparam phase = $phases[$&k]
  reset
  tran 1n 4u

  * DC CURRENT, sunk at ioutp less ioutn, over the last four periods
  let iout = i(von) - i(vop)
  meas tran iavg avg iout from=2u to=4u > /dev/null
  let iavg_ua = iavg*1e6
  set iout_{$label} = "$&iavg_ua"

  * LARGEST VCE of every npn13G2 in the cell
  let j = 1
  while j le 10
    set c = $collectors[$&j]
    set e = $emitters[$&j]
    let vce = vecmax(v(xdut.{$c}) - v(xdut.{$e}))
    if vce > $vce_max
      set vce_max = "$&vce"
    end
    let j = j + 1
  end
  let k = k + 1
end

* REPORT
let gain_ua_rad = ($iout_m80 - $iout_m100)/(20*pi/180)
let null_deg = -$iout_m90/gain_ua_rad*180/pi
echo ipeak_ua = $iout_0
echo inull_ua = $iout_m90
echo gain_ua_rad = $&gain_ua_rad
echo null_deg = $&null_deg
echo vce_max_v = $vce_max
.endc

.end
