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
vc6 code6 0 0
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vt3 trim3 0 {vddd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

xdut inp inn outp outn vcm clk_ref code6 code5 code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd 0 csf_top

* ngspice keeps its truncation tolerance at 1 with XSPICE devices present, and reltol is 1e-4.
* The usual trtol 7 moved settle by 0.5 us at slow_cold, the last exit from the 1% band, so this
* bench keeps trtol 1. The lock sessions of the held benches use trtol 7 for their ictl_m and vint.
.option method=gear reltol=1e-4
.control
save i(v.xdut.vprobe_m) v(vint) v(xdut.lpp) v(xdut.lpn) v(vddd) v(ready)
save v(xdut.xpd.qp) v(xdut.xpd.qn) v(xdut.xpd.cpa) v(xdut.xpd.cna)
let release = 3u
let period8 = 4u

* LOCK RECORD
* The record runs in chunks of eight reference periods and ends once the last two eight-period
* averages of ictl_m agree within 0.1%. A loop still moving at the last check fails here. The
* checks are counted in chunks, because a sum of times in seconds lands just past its limit and
* skipped the last check. The first check falls 20 us after release, so the later of its two
* averages lies wholly after the acquisition mode ends (15.75 us), and the switch back to the full
* integrating capacitance is inside every record.
let n_check = 5
let n_last = 14
let t_check = release + n_check*period8
stop when time > $&t_check
tran 2n 200u 0 5n uic
let locked = 0
let avg_a = 0
let avg_b = 0
let ta = 0
let tb = 0
while n_check le n_last
  let t_end = time[length(time)-1]
  if t_end lt t_check - 1n
    echo "lock record stopped early"
    quit 1
  end
  let ta = t_check - 2*period8
  let tb = t_check - period8
  meas tran avg_a avg i(v.xdut.vprobe_m) from=$&ta to=$&tb
  meas tran avg_b avg i(v.xdut.vprobe_m) from=$&tb to=$&t_check
  if avg_b gt 1e-6
    if abs(avg_b - avg_a) lt 1e-3*avg_b
      let locked = 1
      break
    end
  end
  if n_check eq n_last
    break
  end
  delete all
  let n_check = n_check + 1
  let t_check = release + n_check*period8
  stop when time > $&t_check
  resume
end
if length(time) lt 100
  echo "lock transient did not run"
  quit 1
end
if locked eq 0
  echo "lock did not converge by the last check"
  quit 1
end
let t_hold = t_check
let final = avg_b
let vint_final = -1
meas tran vint_final avg v(vint) from=$&tb to=$&t_hold

* SETTLING, last sample outside the 1% band
let outside = abs(i(v.xdut.vprobe_m) - final) gt 0.01*final
let t_out = time*outside*(time ge release)*(time le t_hold)
let t_last = vecmax(t_out)
let settle_us = (t_last - release)*1e6
if t_last lt release
  let settle_us = 0
end
let ictl_m_ua = final*1e6
let t_lock_us = t_hold*1e6
echo "settle_us = $&settle_us"
echo "ictl_m_ua = $&ictl_m_ua"
echo "vint_v = $&vint_final"
echo "t_lock_us = $&t_lock_us"

* SETTLING OF THE PERIOD MEAN
* ictl_m carries spikes of up to about 1% for a single time point at some clock edges, and the
* settle figure above counts them. This figure takes the mean of each reference period instead.
let n_per = floor((t_hold - release)/0.5u + 0.5)
let k = 0
let settle_mean_us = 0
let pa = 0
while k lt n_per
  let pa_from = release + k*0.5u
  let pa_to = pa_from + 0.5u
  meas tran pa avg i(v.xdut.vprobe_m) from=$&pa_from to=$&pa_to
  if abs(pa - final) gt 0.01*final
    let settle_mean_us = (pa_to - release)*1e6
  end
  let k = k + 1
end
echo "settle_mean_us = $&settle_mean_us"

* QUAD HEADROOM AT LOCK, smallest Vce of the four quad npn13G2 over the last eight periods
let quad_a = v(xdut.xpd.qp) - v(xdut.xpd.cpa)
let quad_b = v(xdut.xpd.qn) - v(xdut.xpd.cpa)
let quad_c = v(xdut.xpd.qn) - v(xdut.xpd.cna)
let quad_d = v(xdut.xpd.qp) - v(xdut.xpd.cna)
let quad_ab = 0.5*(quad_a + quad_b - abs(quad_a - quad_b))
let quad_cd = 0.5*(quad_c + quad_d - abs(quad_c - quad_d))
let quad_vce = 0.5*(quad_ab + quad_cd - abs(quad_ab - quad_cd))
let quad_vce_min = -1
meas tran quad_vce_min min quad_vce from=$&tb to=$&t_hold
echo "quad_vce_min_v = $&quad_vce_min"

* MASTER AMPLITUDE AT LOCK
let lp_diff = v(xdut.lpp)-v(xdut.lpn)
let lp_peak = -1
meas tran lp_peak max lp_diff from=$&tb to=$&t_hold
let lp_peak_mv = lp_peak*1e3
echo "master_lp_peak_mv = $&lp_peak_mv"

* READY AFTER LOCK
* The record goes on in chunks of eight periods until ready has risen, at most 80 us after
* release, and fails without a rise. ready_err_pct, taken after the code step, is the largest
* error of ictl_m while ready is high, from its rise to the end of the code step record.
let half_logic = 0.5*v(vddd)[length(time)-1]
let t_ready_last = release + 80u
let risen = 0
while risen eq 0
  let ready_high = (v(ready) gt half_logic)*(time ge release)
  if vecmax(ready_high) gt 0
    let risen = 1
    break
  end
  if t_check ge t_ready_last
    break
  end
  delete all
  let t_check = t_check + period8
  stop when time > $&t_check
  resume
  let t_end = time[length(time)-1]
  if t_end lt t_check - 1n
    echo "ready record stopped early"
    quit 1
  end
end
if risen eq 0
  echo "ready did not rise"
  quit 1
end
let t_ready = -1
meas tran t_ready when v(ready)=$&half_logic rise=1 from=$&release
if t_ready lt release
  echo "ready rise not found"
  quit 1
end
let ready_us = (t_ready - release)*1e6
echo "ready_us = $&ready_us"
let t_hold = t_check

* FULL-SCALE CODE STEP, 0 to 127 once locked
let vlogic = v(vddd)[length(time)-1]
alter vc6 = $&vlogic
alter vc5 = $&vlogic
alter vc4 = $&vlogic
alter vc3 = $&vlogic
alter vc2 = $&vlogic
alter vc1 = $&vlogic
alter vc0 = $&vlogic
let tstep = t_hold
let tend = t_hold + 3*period8
delete all
stop when time > $&tend
resume
let t_end = time[length(time)-1]
if t_end lt tend - 1n
  echo "code step record stopped early"
  quit 1
end
let dev_max = -1
let dev_min = -1
meas tran dev_max max i(v.xdut.vprobe_m) from=$&tstep to=$&tend
meas tran dev_min min i(v.xdut.vprobe_m) from=$&tstep to=$&tend
let step_up = abs(dev_max - final)
let step_dn = abs(final - dev_min)
let code_step_pct = 100*step_up/abs(final)
if step_dn gt step_up
  let code_step_pct = 100*step_dn/abs(final)
end
echo "code_step_pct = $&code_step_pct"
let t_code_end = tend

* ERROR WHILE READY, from ready's rise to the end of the code step record, at least three windows
let ready_err = abs(i(v.xdut.vprobe_m) - final)*(time ge t_ready)*(v(ready) gt half_logic)
let ready_err_pct = 100*vecmax(ready_err)/final
echo "ready_err_pct = $&ready_err_pct"

* REFERENCE STEP, 2% up once locked
* The clock source is altered 0.1 us into a low half period, and its next rising edge stays where
* it was, so only the frequency steps. ictl_m is averaged over each reference period, since its
* ripple is a sixth of the step. The response is monotonic and reaches only 87% of its final
* value in 24 periods at slow_cold, so the record runs 60 periods and takes the last eight as
* the final value.
* It runs outside CI (make lock-ref-step), since it gates no row and is the longest record.
let final_pre = -1
let t_pre = t_code_end - period8
meas tran final_pre avg i(v.xdut.vprobe_m) from=$&t_pre to=$&t_code_end
let final = final_pre
let t_ref = t_code_end + 0.25u
let t_alter = t_code_end + 0.1u
delete all
stop when time > $&t_alter
resume
let per_new = 0.5u/1.02
let pw_new = 0.249u/1.02
alter @vclk[pulse] = [ 0 $&vlogic $&t_ref 1n 1n $&pw_new $&per_new ]
let n_avg = 60
let t_ref_end = t_ref + n_avg*per_new
delete all
stop when time > $&t_ref_end
resume
let t_end = time[length(time)-1]
if t_end lt t_ref_end - 1n
  echo "reference step record stopped early"
  quit 1
end
let period_avg = vector(n_avg)
let k = 0
let pa = 0
while k lt n_avg
  let pa_from = t_ref + k*per_new
  let pa_to = pa_from + per_new
  meas tran pa avg i(v.xdut.vprobe_m) from=$&pa_from to=$&pa_to
  let period_avg[k] = pa
  let k = k + 1
end
let final_ref = mean(period_avg[52,59])
let ref_step = final_ref - final
let ref_step_pct = 100*ref_step/final
let ref_peak = vecmax(period_avg)
if ref_step lt 0
  let ref_peak = vecmin(period_avg)
end
let ref_step_overshoot_pct = 100*(ref_peak - final_ref)/ref_step
let k = 0
let last_out = -1
while k lt n_avg
  if abs(period_avg[k] - final_ref) gt 0.1*abs(ref_step)
    let last_out = k
  end
  let k = k + 1
end
let ref_step_settle_us = (last_out + 1)*per_new*1e6
echo "ref_step_pct = $&ref_step_pct"
echo "ref_step_overshoot_pct = $&ref_step_overshoot_pct"
echo "ref_step_settle_us = $&ref_step_settle_us"

.endc
.end
