stability of the loop OTAs

* Every loop here is a follower of its own reference input. The reference is driven with AC,
* the follower's response H is read at the inverting input, and the return ratio is H/(1-H).
* This is exact for a single loop around a unilateral amplifier, and needs no break inside a cell.

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0

* INTEGRATOR LOOP
* The detector sits on the integrator's inputs with the LO held high and no signal. A large
* inductor across the integrating capacitor closes the loop at DC only.
vlop lop vcm 0.15
vlon lon vcm -0.15
vsp sp vcm 0
vsn sn vcm 0
vrst rst 0 0
vlocked acq 0 0
vlockedb acqb 0 {vdd}
xpd lop lon sp sn ipdp ipdn vcm vcc 0 ib2 pdn phase_det
xint ipdp ipdn vint vcc 0 ib3 rst acq acqb pdn loop_int
ldc xint.vo xint.sum 1e6
iinj 0 xint.vref dc 0 ac 1u

* INTEGRATOR LOOP IN ACQUISITION
* A second copy with its own bias cell, with three quarters of its capacitance on the follower of
* sum. The follower's own loop is read from the same run.
xbgf pdn ibleedf ib1f ib2f ib3f vcmf vcc 0 bias_gen
xqbf1 ib1f ib1f 0 0 npn13G2 Nx=1 selft=0
xqbf2 ibleedf ibleedf 0 0 npn13G2 Nx=1 selft=0
vfast acqf 0 {vdd}
vfastb acqfb 0 0
xpdf lop lon sp sn ipdpf ipdnf vcm vcc 0 ib2f pdn phase_det
xintf ipdpf ipdnf vintf vcc 0 ib3f rst acqf acqfb pdn loop_int
ldcf xintf.vo xintf.sum 1e6
iinjf 0 xintf.vref dc 0 ac 1u

* V-I LOOP
* vint is the follower's input, gm_bias the load on ictl_m.
vvint vvi 0 dc 1.0 ac 1
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xvi vvi ictl_m ref_lo ref_hi t3 t2 t1 t0 vcc 0 ibleed pdn vi_conv
xgb ictl_m vtune vcc 0 pdn gm_bias
vlo ref_lo 0 {vdd-0.9}
vhi ref_hi 0 {vdd-0.9}

.save v(xint.sum) v(xint.vref) v(xvi.fb) v(vvi) v(xintf.sum) v(xintf.vref) v(xintf.sfol)

.control
ac dec 40 10k 1g

let hint = v(xint.sum)/v(xint.vref)
let tint = hint/(1-hint)
let tint_db = db(tint)
let tint_ph = cph(tint)*180/pi
meas ac fint when tint_db=0 fall=1 > /dev/null
meas ac phint find tint_ph at=fint > /dev/null
let pm_locked_deg = 180 + phint
let integrator_ugf_mhz = fint/1e6

let hintf = v(xintf.sum)/v(xintf.vref)
let tintf = hintf/(1-hintf)
let tintf_db = db(tintf)
let tintf_ph = cph(tintf)*180/pi
meas ac fintf when tintf_db=0 fall=1 > /dev/null
meas ac phintf find tintf_ph at=fintf > /dev/null
let pm_acquisition_deg = 180 + phintf
let pm_integrator_deg = pm_locked_deg
if pm_acquisition_deg lt pm_locked_deg
  let pm_integrator_deg = pm_acquisition_deg
end

let hfol = v(xintf.sfol)/v(xintf.sum)
let tfol = hfol/(1-hfol)
let tfol_db = db(tfol)
let tfol_ph = cph(tfol)*180/pi
meas ac ffol when tfol_db=0 fall=1 > /dev/null
meas ac phfol find tfol_ph at=ffol > /dev/null
* The follower's gain sits just above one at low frequency, so cph may start a turn away.
let pm_follower_deg = 180 + phfol
while pm_follower_deg gt 180
  let pm_follower_deg = pm_follower_deg - 360
end
while pm_follower_deg lt -180
  let pm_follower_deg = pm_follower_deg + 360
end

let hvi = v(xvi.fb)/v(vvi)
let tvi = hvi/(1-hvi)
let tvi_db = db(tvi)
let tvi_ph = cph(tvi)*180/pi
meas ac fvi when tvi_db=0 fall=1 > /dev/null
meas ac phvi find tvi_ph at=fvi > /dev/null
let pm_vi_deg = 180 + phvi
let vi_ugf_mhz = fvi/1e6

echo pm_integrator_deg = $&pm_integrator_deg
echo pm_integrator_locked_deg = $&pm_locked_deg
echo pm_integrator_acquisition_deg = $&pm_acquisition_deg
echo pm_follower_deg = $&pm_follower_deg
echo integrator_ugf_mhz = $&integrator_ugf_mhz
echo pm_vi_deg = $&pm_vi_deg
echo vi_ugf_mhz = $&vi_ugf_mhz
.endc

.end
