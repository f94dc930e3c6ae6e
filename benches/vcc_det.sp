vcc_det thresholds and standing currents on a slow vcc ramp at fixed vddd

* SUPPLIES
* vddd comes up first with vcc absent, then vcc ramps up over 400 us, holds, and ramps down.
vvcc vccsrc 0 pwl(0 0 20u 0 420u {vdd} 500u {vdd} 900u 0 1000u 0)
rvcc vccsrc vcc 10
vdd_d vdddsrc 0 pwl(0 0 5u {vddd})
rvddd vdddsrc vddd 10

xdet ok vcc vddd 0 vcc_det
cok ok 0 10f                                   $ adc bridge input and route to csf_ctrl

.option method=gear reltol=1e-4
.save v(ok) v(vcc) v(vddd) i(vvcc) i(vdd_d)

.control
tran 50n 1000u
let half = 0.5*v(vddd)[length(time)-1]
meas tran ok_absent max v(ok) from=0 to=19u > /dev/null
meas tran trise when v(ok)=$&half rise=1 > /dev/null
meas tran tfall when v(ok)=$&half fall=1 > /dev/null
meas tran vrise find v(vcc) at=$&trise > /dev/null
meas tran vfall find v(vcc) at=$&tfall > /dev/null
meas tran icc avg i(vvcc) from=470u to=500u > /dev/null
meas tran iddd avg i(vdd_d) from=470u to=500u > /dev/null
meas tran iddd_absent avg i(vdd_d) from=10u to=19u > /dev/null

* SUPPLY CURRENTS, standing, with vcc present and with vddd alone
let hysteresis_mv = (vrise - vfall)*1e3
let icc_ua = -icc*1e6
let iddd_na = -iddd*1e9
let iddd_absent_na = -iddd_absent*1e9
echo "vcc_rise_v = $&vrise"
echo "vcc_fall_v = $&vfall"
echo "hysteresis_mv = $&hysteresis_mv"
echo "icc_ua = $&icc_ua"
echo "iddd_na = $&iddd_na"
echo "iddd_absent_na = $&iddd_absent_na"
echo "ok_absent_v = $&ok_absent"
.endc

.end
