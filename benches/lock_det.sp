lock_det slope threshold, range of vint and a stopped clock
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vpdn pdn 0 {vdd}

* CLOCK AND PHASE LINES through kit buffers and the level shifters, as from the logic
* A window is eight periods from the rising edge at 1.25 us. az is high for its first period and
* tap from its third to its end. The clock can be stopped low and high for the missing-clock case.
vclk clk_src 0 pulse(0 1 0.25u 1n 1n 0.249u 0.5u)
vstop stop 0 pwl(0 0 1 0)
bclk clk_gate 0 v=v(vddd)*(v(stop) < 0.5 ? v(clk_src) : (v(stop) < 1.5 ? 0 : 1))
xclkbuf clk clk_gate vddd 0 sg13g2_buf_1
vaz az_step 0 pulse(0 1 1.255u 1n 1n 0.499u 4u)
vtap tap_step 0 pulse(0 1 2.255u 1n 1n 2.999u 4u)
baz az_src 0 v=v(vddd)*v(az_step)
btap tap_src 0 v=v(vddd)*v(tap_step)
xbaz az_v az_src vddd 0 sg13g2_buf_1
xbtap tap_v tap_src vddd 0 sg13g2_buf_1
xlsaz az_v az azb vddd vcc 0 level_shift
xlstap tap_v tap tapb vddd vcc 0 level_shift

* VINT, a ramp plus ripple at the reference and its second harmonic, from the ripple pole's 1 Mohm
vramp ramp 0 pwl(0 1 1.755u 1 17.755u 1)
bvint vint_src 0 v=v(ramp) + 2m*sin(2*pi*4e6*(time - 0.25u)) + 1m*sin(2*pi*2e6*(time - 0.25u))
rvint vint_src vint 10k
cvint vint 0 0.45p                             ; ripple pole and route

xdut vint az azb tap tapb clk quiet lost vcc vddd 0 pdn lock_det
cquiet quiet 0 10f                             ; logic input
clost lost 0 10f

.option method=gear reltol=1e-4
.save v(quiet) v(lost) v(vint) v(xdut.below_lo) v(xdut.below_hi)

.control
* Loop state is kept in variables, since every analysis makes a new plot.
let vlogic = @vddd[dc]
let vsupply = @vcc[dc]
let half = vsupply/2
let half_logic = 0.5*vlogic

* RANGE OF VINT
dc vramp 0 2.8 0.005
let lo_v = -1
let hi_v = -1
meas dc lo_v when v(xdut.below_lo)=$&half fall=1
meas dc hi_v when v(xdut.below_hi)=$&half fall=1
echo "range_lo_v = $&lo_v"
echo "range_hi_v = $&hi_v"

* SLOPE THRESHOLD
* Each run holds one slope from the first window's sample on and reads quiet at the ends of
* windows three and four, since the taps are still charging in the first two after the uic start. The threshold is the mid-point between the last quiet and the first
* busy slope.
set rise_limit = -1
set fall_limit = -1
set quiet_above = 0
foreach sign 1 -1
  set found = 0
  foreach slope 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5 3.0
    let s = $sign*$slope*1e3
    let v_end = 1 + s*16u
    alter @vramp[pwl] = [ 0 1 1.755u 1 17.755u $&v_end ]
    tran 2n 17.3u 0 5n uic
    let q2 = -1
    let q3 = -1
    meas tran q2 find v(quiet) at=13.248u
    meas tran q3 find v(quiet) at=17.248u
    let busy = (q2 lt half_logic) + (q3 lt half_logic)
    if busy gt 0
      if $found eq 0
        set found = 1
        let limit = $slope - 0.125
        if $sign gt 0
          set rise_limit = "$&limit"
        else
          set fall_limit = "$&limit"
        end
      end
    else
      if $found eq 1
        echo "quiet again above the threshold at $slope mV/us, sign $sign"
        set quiet_above = 1
      end
    end
  end
end
echo "slope_rise_mv_us = $rise_limit"
echo "slope_fall_mv_us = $fall_limit"
echo "quiet_above_threshold = $quiet_above"

* STOPPED CLOCK, low at 10.1 us, restarted at 20.1 us, stopped high at 30.3 us
alter @vramp[pwl] = [ 0 1 40u 1 ]
alter @vstop[pwl] = [ 0 0 10.1u 0 10.101u 1 20.1u 1 20.101u 0 30.3u 0 30.301u 2 ]
tran 2n 40u 0 5n uic
let lost_run = -1
meas tran lost_run max v(lost) from=2u to=10.1u
let t_lo = -1
let t_back = -1
let t_hi = -1
meas tran t_lo when v(lost)=$&half_logic rise=1
meas tran t_back when v(lost)=$&half_logic fall=1
meas tran t_hi when v(lost)=$&half_logic rise=2
let lost_low_us = (t_lo - 10.1u)*1e6
let lost_back_us = (t_back - 20.1u)*1e6
let lost_high_us = (t_hi - 30.3u)*1e6
echo "lost_running_v = $&lost_run"
echo "lost_stop_low_us = $&lost_low_us"
echo "lost_restart_us = $&lost_back_us"
echo "lost_stop_high_us = $&lost_high_us"
.endc
.end
