lock_det range edges against the vint at which the master locks
.include $ROOT/ip/biquad_master.sp

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vpdn pdn 0 {vdd}

* BIAS AND V-I CONVERTER, as csf_top connects them, with vint from a bench source
* ib1 feeds ref_driver in the macro and is held here at a diode's level.
xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
vib1 ib1 0 0.8
vvint vint 0 1
xvi vint ictl_mo ref_lo ref_hi t3 t2 t1 t0 vcc 0 ibleed pdn vi_conv
vprobe ictl_mo ictl_m 0                        ; ammeter
vref_lo ref_lo 0 {vdd - 1.1}                   ; the DAC's diode levels
vref_hi ref_hi 0 {vdd - 1.3}
vt3 t3 0 {vdd}                                 ; trim 8
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* MASTER, driven about vcm and loaded by the phase detector with its LO held at vcm
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
xmaster inp inn lpp lpn ictl_m vcm vcc 0 pdn biquad_master
xpd vcm vcm lpp lpn vcc vcc vcm vcc 0 ib2 pdn phase_det

* INTEGRATOR, open loop, for the ends of its output range
* The detector's outputs sink 5 and 6 uA, either way round, so vo runs to a rail. The conveyor
* gives only 7.6 uA a side at slow_cold, so larger sinks would starve its inputs.
xint iinp iinn vint_end vcc 0 ib3 0 0 vcc pdn loop_int
iinp iinp 0 {idet_p}
iinn iinn 0 {idet_n}
.param idet_p = 5u idet_n = 6u

* LOCK DETECTOR with its comparators held in auto-zero and the taps at rest
vaz az 0 {vdd}
vazb azb 0 0
vtap tap 0 0
vtapb tapb 0 {vdd}
vclk clk 0 0
xlock vint az azb tap tapb clk quiet lost vcc vddd 0 pdn lock_det

.option method=gear reltol=1e-4 rshunt=1e9
.save v(xlock.below_lo) v(xlock.below_hi) i(vprobe) v(lpp) v(lpn) v(vint_end)

.control
let half = @vcc[dc]/2
set half = "$&half"

* ENDS OF VINT, the integrator held at either rail
op
let end_a = v(vint_end)
set end_a = "$&end_a"
alterparam idet_p = 6u
alterparam idet_n = 5u
reset
op
let end_b = v(vint_end)
set end_b = "$&end_b"
if $end_a gt $end_b
  set vint_top = $end_a
  set vint_floor = $end_b
else
  set vint_top = $end_b
  set vint_floor = $end_a
end

* RANGE EDGES, where each range output crosses vcc/2
dc vvint 0 2.8 0.01
let lo_v = -1
let hi_v = -1
meas dc lo_v when v(xlock.below_lo)=$&half fall=1
meas dc hi_v when v(xlock.below_hi)=$&half fall=1

* TOP OF VI_CONV, where dictl_m/dvint falls to half its value at vint = 1 V
let k_vi = deriv(i(vprobe))
let k_mid = -1
meas dc k_mid find k_vi at=1.0
let k_drop = 0.5*k_mid
let vi_top = -1
meas dc vi_top when k_vi=$&k_drop fall=last

set lo_v = "$&lo_v"
set hi_v = "$&hi_v"
set vi_top = "$&vi_top"

* LOCK POINT
* The loop nulls the phase detector where the master's output lags its input by 90 degrees at
* the 2 MHz reference. A higher vint raises ictl_m and f0, so the lag at 2 MHz falls. The bounds
* are kept in variables, since every analysis makes a new plot.
set v_low = 0.1
set v_high = 2.6
repeat 12
  let v_mid = ($v_low + $v_high)/2
  set v_mid = "$&v_mid"
  alter vvint dc = $v_mid
  ac lin 1 2meg 2meg
  let lag = -cph(v(lpp) - v(lpn))*180/pi
  if lag gt 90
    set v_low = $v_mid
  else
    set v_high = $v_mid
  end
end
let vint_lock = ($v_low + $v_high)/2

let margin_hi = $hi_v - vint_lock
let margin_lo = vint_lock - $lo_v
let margin_top = $vint_top - $hi_v
let margin_floor = $lo_v - $vint_floor
echo "vint_floor_v = $vint_floor"
echo "range_lo_v = $lo_v"
echo "vint_lock_v = $&vint_lock"
echo "range_hi_v = $hi_v"
echo "vi_top_v = $vi_top"
echo "vint_top_v = $vint_top"
echo "margin_lo_v = $&margin_lo"
echo "margin_hi_v = $&margin_hi"
echo "margin_floor_v = $&margin_floor"
echo "margin_top_v = $&margin_top"
.endc
.end
