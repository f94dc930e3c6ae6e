phase_det DC output current against the phase of its inputs, its LO from ref_driver

* SUPPLY AND BIAS
* bias_gen gives vcm and the biases of ref_driver (ib1) and the detector (ib2) as in the macro.
* dvcm moves vcm for the mismatch cases. vdet and vdrv carry each block's own supply current.
.param dvcm=0
vcc vcc 0 {vdd}
vdd_d vddd 0 {vddd}
vpdn pdn 0 {vdd}
xbias pdn ibleed ib1 ib2 ib3 vcmb vcc 0 bias_gen
vdvcm vcm vcmb {dvcm}
vdet vccd vcc 0
vdrv vccr vcc 0
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p

* LO, ref_driver on a 2 MHz clock
* The clock's edges are centred on 0, 250 and 500 ns, so an LO without delay would have a
* fundamental of zero phase. lop is high while clk is high.
.param fref=2e6 phase=-90 peak=0.025
vclk clk 0 pulse({vddd} 0 249.5n 1n 1n 249n 500n)
xref clk sqp sqn lop lon vcm vccr vddd 0 ib1 pdn ref_driver
csqp sqp 0 50f                                  ; master input
csqn sqn 0 50f

* SIGNAL, the master's low-pass output, 25 mV peak differential
bsp sp 0 v=v(vcm)+0.5*{peak}*sin(6.283185307*{fref}*time+{phase}*3.141592654/180)
bsn sn 0 v=v(vcm)-0.5*{peak}*sin(6.283185307*{fref}*time+{phase}*3.141592654/180)

* OUTPUTS at the conveyor's input level, 0.45 V under vcc
vop ioutp 0 {vdd-0.45}
von ioutn 0 {vdd-0.45}

xdut lop lon sp sn ioutp ioutn vcm vccd 0 ib2 pdn phase_det

.option method=gear reltol=1e-4
.save i(vop) i(von) i(vdet) i(vdrv) v(vcm) v(lop) v(lon) v(sqp) v(sqn)
.save v(xdut.fc) v(xdut.fp) v(xdut.fn) v(xdut.cpa) v(xdut.cna) v(xdut.ep) v(xdut.en)
.save v(xdut.qp) v(xdut.qn) v(xdut.rc) v(xdut.rd) v(xdut.re)

.control
* PHASE STEPS, signal against the clock
* The loop locks where the low-pass output lags the LO by 90 degrees. Figures are kept in
* variables, because every run starts a new plot.
set phases = ( 0 -100 -90 -80 )
set labels = ( 0 m100 m90 m80 )
set collectors = ( fc fc cpa cna qp qn qn qp rc rd )
set emitters = ( fp fn ep en cpa cpa cna cna re re )
set vce_max = 0
set quad_min = 10
set lower_min = 10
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

  * STANDING CURRENTS, each block's draw from vcc and the current sunk at each output
  meas tran idet avg i(vdet) from=2u to=4u > /dev/null
  meas tran idrv avg i(vdrv) from=2u to=4u > /dev/null
  meas tran iop avg i(vop) from=2u to=4u > /dev/null
  meas tran ion avg i(von) from=2u to=4u > /dev/null
  let idet_ua = -idet*1e6
  let idrv_ua = -idrv*1e6
  let iout_dc_ua = -(iop + ion)*0.5e6
  set idet_{$label} = "$&idet_ua"
  set idrv_{$label} = "$&idrv_ua"
  set idc_{$label} = "$&iout_dc_ua"

  * LO AND SQUARE COMMON MODES against vcm
  let lo_cm = (v(lop) + v(lon))/2 - v(vcm)
  let sq_cm = (v(sqp) + v(sqn))/2 - v(vcm)
  meas tran lo_shift avg lo_cm from=2u to=4u > /dev/null
  meas tran sq_shift avg sq_cm from=2u to=4u > /dev/null
  let lo_cm_mv = lo_shift*1e3
  let sq_cm_mv = sq_shift*1e3
  set lo_{$label} = "$&lo_cm_mv"
  set sq_{$label} = "$&sq_cm_mv"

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

  * SMALLEST QUAD AND LOWER PAIR VCE, over the last four periods
  let j = 3
  while j le 8
    set c = $collectors[$&j]
    set e = $emitters[$&j]
    let vq = v(xdut.{$c}) - v(xdut.{$e})
    meas tran vce_low min vq from=2u to=4u > /dev/null
    if j le 4
      if vce_low < $lower_min
        set lower_min = "$&vce_low"
      end
    else
      if vce_low < $quad_min
        set quad_min = "$&vce_low"
      end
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
echo quad_vce_min_v = $quad_min
echo lower_vce_min_v = $lower_min
echo lo_cm_mv = $lo_m90
echo sq_cm_mv = $sq_m90
echo supply_ua = $idet_m90
echo driver_supply_ua = $idrv_m90
echo iout_dc_ua = $idc_m90
.endc

.end
