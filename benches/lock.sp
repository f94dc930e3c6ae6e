lock from power-down release, then a full-scale code step
.include $ROOT/benches/board.inc
.include $ROOT/ip/lpf5.sp
.include $ROOT/ip/biquad_master.sp
.include $ROOT/ip/csf_ctrl.sp
.include $ROOT/ip/csf_top.sp

* SUPPLIES AND PINS
vcc vcc 0 pwl(0 0 1u {vdd})
vdd_d vddd 0 pwl(0 0 1u {vddd})
vsig sig 0 0
vpd pd 0 pwl(0 0 1u {vddd} 3u {vddd} 3.002u 0)
vc6 code6 0 pwl(0 0 45u 0 45.01u {vddd})
vc5 code5 0 pwl(0 0 45u 0 45.01u {vddd})
vc4 code4 0 pwl(0 0 45u 0 45.01u {vddd})
vc3 code3 0 pwl(0 0 45u 0 45.01u {vddd})
vc2 code2 0 pwl(0 0 45u 0 45.01u {vddd})
vc1 code1 0 pwl(0 0 45u 0 45.01u {vddd})
vc0 code0 0 pwl(0 0 45u 0 45.01u {vddd})
vt3 trim3 0 {vddd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut inp inn outp outn vcm clk_ref code6 code5 code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top

.option method=gear reltol=1e-3
.control
save i(v.xdut.vprobe_m) v(vint) v(xdut.lpp) v(xdut.lpn) v(ready)
let release = 3u
let period8 = 4u

* LOCK RECORD
* The final value is taken only when two successive eight-period averages agree within 0.1%.
* A loop that has not converged by t_hold fails here, since it misses the settle row anyway.
let t_hold = 45u
tran 2n 57u 0 20n uic
if length(time) < 100
  echo "lock transient did not run"
  quit 1
end
let ta = t_hold - 2*period8
let tb = t_hold - period8
let avg_a = 0
let avg_b = 0
meas tran avg_a avg i(v.xdut.vprobe_m) from=$&ta to=$&tb
meas tran avg_b avg i(v.xdut.vprobe_m) from=$&tb to=$&t_hold
if avg_b < 1e-6
  echo "no control current at the end of the lock record"
  quit 1
end
let change = abs(avg_b - avg_a)/avg_b
if change > 1e-3
  echo "lock did not converge by t_hold"
  quit 1
end
let tcheck = t_hold
let final = avg_b
let vint_final = -1
meas tran vint_final avg v(vint) from=$&tb to=$&tcheck

* SETTLING, last exit from the 1% band
let hi = 1.01*final
let lo = 0.99*final
let t_hi = 0
let t_lo = 0
meas tran t_hi when i(v.xdut.vprobe_m)=$&hi cross=last from=$&release to=$&t_hold
meas tran t_lo when i(v.xdut.vprobe_m)=$&lo cross=last from=$&release to=$&t_hold
let t_last = t_hi
if t_lo > t_hi
  let t_last = t_lo
end
let settle_us = (t_last - release)*1e6
let ictl_m_ua = final*1e6
echo "settle_us = $&settle_us"
echo "ictl_m_ua = $&ictl_m_ua"
echo "vint_v = $&vint_final"

* MASTER AMPLITUDE AT LOCK
let lp_diff = v(xdut.lpp)-v(xdut.lpn)
let lp_peak = -1
meas tran lp_peak max lp_diff from=$&tb to=$&tcheck
let lp_peak_mv = lp_peak*1e3
echo "master_lp_peak_mv = $&lp_peak_mv"

* FULL-SCALE CODE STEP, 0 to 127 at t_hold
let tstep = t_hold
let tend = 57u
let dev_max = -1
let dev_min = -1
meas tran dev_max max i(v.xdut.vprobe_m) from=$&tstep to=$&tend
meas tran dev_min min i(v.xdut.vprobe_m) from=$&tstep to=$&tend
let step_up = abs(dev_max - final)
let step_dn = abs(final - dev_min)
let code_step_pct = 100*step_up/abs(final)
if step_dn > step_up
  let code_step_pct = 100*step_dn/abs(final)
end
echo "code_step_pct = $&code_step_pct"
.endc
.end
