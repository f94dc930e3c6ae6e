tuning loop, integrator from detector current to vint
.include $ROOT/ip/bias_gen.sp
.include $ROOT/ip/phase_det.sp
.include $ROOT/ip/loop_int.sp
.include $ROOT/ip/vi_conv.sp
.include $ROOT/ip/gm_bias.sp

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0

* DETECTOR AS THE SOURCE, LO held high, no signal
vlop lop vcm 0.15
vlon lon vcm -0.15
vsp sp vcm 0
vsn sn vcm 0
xpd lop lon sp sn ioutp ioutn vcm vcc 0 ib2 pdn phase_det
vmp ipdp ioutp 0
vmn ipdn ioutn 0

* INTEGRATOR WITH VINT LOADED AS IN CSF_TOP
* acq_mode 1 gives the acquisition mode, 0 the locked loop.
vrst rst 0 0
vacq acq 0 {acq_mode*vdd}
vacqb acqb 0 {vdd - acq_mode*vdd}
xint ipdp ipdn vint vcc 0 ib3 rst acq acqb pdn loop_int
cwvint vint 0 50f
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xvi vint ictl ref_lo ref_hi t3 t2 t1 t0 vcc 0 ibleed pdn vi_conv
cwim ictl 0 40f
xgb ictl vtune vcc 0 pdn gm_bias
vlo ref_lo 0 {vdd-0.9}
vhi ref_hi 0 {vdd-0.9}

* LOCKED VINT, read by the control section
vlock lockref 0 {vint_lock}

* DC PATH FOR THE OPERATING POINT
* The inductor closes the integrator at DC only, and vofs moves its output to the locked vint.
ldc xint.vo nofs 1e9
vofs nofs xint.sum dc 0

* DIFFERENTIAL CURRENT, sunk at ioutp and sourced at ioutn as the detector does
iacp ipdp 0 dc 0 ac 0.5
iacn ipdn 0 dc 0 ac -0.5

.option method=gear reltol=1e-4
.save i(ldc) v(lockref) v(vint) v(xint.sum) v(xint.vref) v(ipdp) v(ipdn) i(vmp) i(vmn) v(xint.vo)
.control
op
let shift = v(lockref) - v(xint.sum)
alter vofs dc = $&shift
op
let vref_v = v(xint.vref)
let vint_v = v(vint)
let conveyor_in_v = (v(ipdp) + v(ipdn))/2
let detector_dc_ua = (i(vmp) + i(vmn))*0.5e6
echo "int_vref_v = $&vref_v"
echo "int_vint_v = $&vint_v"
echo "int_conveyor_in_v = $&conveyor_in_v"
echo "int_detector_dc_ua = $&detector_dc_ua"

* CONVEYOR OFFSET
* The inductor carries the DC current that the loop would have to null, so the detector must
* supply the opposite of the conveyor's own error at lock.
let lock_offset_na = (i(ldc) + i(vmp) - i(vmn))*1e9
echo "int_lock_offset_na = $&lock_offset_na"

ac dec 20 100 100meg
wrdata int_ac.txt v(vint) v(xint.vo)
.endc
.end
