level_shift output levels and switching both ways at vddd 1.08 V, the corner's vddd and 1.32 V

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}

* INPUT through a kit buffer on vddd, as from the logic
* The step is scaled by vddd, so it follows the supply sweep below.
vstep step 0 pulse(0 1 100n 1n 1n 200n 1u)
bsrc src 0 v=v(vddd)*v(step)
xbuf in src vddd 0 sg13g2_buf_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut in out outb vddd vcc 0 level_shift
cout out 0 0.3p     $ pdn tree of the macro, gates and wire, estimated
coutb outb 0 20f

.option method=gear reltol=1e-4
.save v(in) v(out) v(outb) v(vddd) v(vcc)

.control
op
let vddd_now = v(vddd)
set vddd_case = "$&vddd_now"
set high_min = 100
set low_max = -100
set rise_max = 0
set fall_max = 0
set switched = 0

* VDDD SWEEP
foreach vset 1.08 $vddd_case 1.32
  alter vddd dc = $vset
  tran 0.1n 400n

  * LEVELS, out and outb before the step, after it and after the return
  let vtop = v(vcc)[0]
  meas tran out_lo0 find v(out) at=95n > /dev/null
  meas tran out_hi find v(out) at=295n > /dev/null
  meas tran out_lo find v(out) at=395n > /dev/null
  meas tran outb_hi0 find v(outb) at=95n > /dev/null
  meas tran outb_lo find v(outb) at=295n > /dev/null
  meas tran outb_hi find v(outb) at=395n > /dev/null
  let high = min(out_hi, min(outb_hi0, outb_hi))
  let low = max(out_lo0, max(out_lo, outb_lo))
  if high < $high_min
    set high_min = "$&high"
  end
  if low > $low_max
    set low_max = "$&low"
  end

  * DELAYS, input at vddd/2 to out at vcc/2
  * A crossing that is not found keeps the negative start value.
  let vin_half = $vset/2
  let vout_half = vtop/2
  let tin_r = -1
  let tout_r = -1
  let tin_f = -1
  let tout_f = -1
  meas tran tin_r when v(in)=vin_half rise=1 > /dev/null
  meas tran tout_r when v(out)=vout_half rise=1 > /dev/null
  meas tran tin_f when v(in)=vin_half fall=1 > /dev/null
  meas tran tout_f when v(out)=vout_half fall=1 > /dev/null
  let rise_ns = (tout_r - tin_r)*1e9
  let fall_ns = (tout_f - tin_f)*1e9
  if rise_ns > $rise_max
    set rise_max = "$&rise_ns"
  end
  if fall_ns > $fall_max
    set fall_max = "$&fall_ns"
  end

  * SWITCHING, both ways, each output within a tenth of vcc of its rail
  if (high > 0.9*vtop) & (low < 0.1*vtop) & (tout_r > 0) & (tout_f > 0)
    let count = $switched + 1
    set switched = "$&count"
  end
end

echo switched_both_ways = $switched
echo high_min_v = $high_min
echo low_max_v = $low_max
echo delay_rise_max_ns = $rise_max
echo delay_fall_max_ns = $fall_max
.endc

.end
