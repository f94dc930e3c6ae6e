dac7 code sweep into the slave's gm_bias, all 128 codes in one transient

.param tcode=400n
.param tedge=5n
.param iref_lo=20u

* SUPPLY
vcc vcc 0 {vdd}
vsupply vcc vcc_dac 0

* REFERENCES, sunk as vi_conv does
iref_lo ref_lo 0 {iref_lo}
iref_hi ref_hi 0 {iref_lo*141/14}

* CODE LINES
* One code per tcode, counting up from 0. Each line has the output resistance of a level shifter.
* Every ramp is drawn as five PWL segments on the same straight line. After a breakpoint ngspice
* restarts at a tenth of the segment and doubles the step, so with one segment a single step took
* a rising line from 1.08 to 2.52 V across the gate inverter's switching point. When Newton failed
* on that step, every retry down to the minimum step failed as well ("timestep too small" at iout).
.subckt code_line out delay=0 half=0
vline line 0 pwl(0 0
+ {tedge/5} {vdd/5} {2*tedge/5} {2*vdd/5} {3*tedge/5} {3*vdd/5} {4*tedge/5} {4*vdd/5} {tedge} {vdd}
+ {half} {vdd}
+ {half+tedge/5} {4*vdd/5} {half+2*tedge/5} {3*vdd/5} {half+3*tedge/5} {2*vdd/5} {half+4*tedge/5} {vdd/5} {half+tedge} 0
+ {2*half} 0) r=0 td={delay}
rline line out 2k
.ends code_line

xl0 l0 code_line delay={tcode} half={tcode}
xl1 l1 code_line delay={2*tcode} half={2*tcode}
xl2 l2 code_line delay={4*tcode} half={4*tcode}
xl3 l3 code_line delay={8*tcode} half={8*tcode}
xm0 m0 code_line delay={16*tcode} half={128*tcode}   ; MSB lines rise once and stay up
xm1 m1 code_line delay={32*tcode} half={128*tcode}
xm2 m2 code_line delay={48*tcode} half={128*tcode}
xm3 m3 code_line delay={64*tcode} half={128*tcode}
xm4 m4 code_line delay={80*tcode} half={128*tcode}
xm5 m5 code_line delay={96*tcode} half={128*tcode}
xm6 m6 code_line delay={112*tcode} half={128*tcode}

* DAC AND LOAD
xdac ref_lo ref_hi iout m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 vcc_dac 0 vcc dac7
vprobe iout iin 0
xload iin vtune vcc 0 vcc gm_bias

* Gear, because trap rang at the code edges.
.option method=gear

.control
save i(vprobe) i(vsupply)
tran 20n 51.2u 0 50n

* SAMPLE EACH CODE
* Samples are taken 20 ns before the next edge, from a copy linearized on the 20 ns grid of
* the tran line. tcode must equal the .param above. A step limit above 50 ns leaves gear errors
* of up to 0.02 LSB in the samples.
linearize i(vprobe) i(vsupply)
let tcode = 400n
let iout = i(vprobe)
let isupply = i(vsupply)
let icode = vector(128)
let k = 0
while k < 128
  let icode[k] = iout[floor(((k + 1) * tcode - 20n) / 20n + 0.5)]
  let k = k + 1
end

* STEPS IN LSB
let lsb = (icode[127] - icode[0]) / 127
let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = (icode[k + 1] - icode[k]) / lsb
  let k = k + 1
end

* FIGURES
let step_min = vecmin(steps)
let code0 = icode[0] * 1e6
let code56 = icode[56] * 1e6
let code127 = icode[127] * 1e6
let supply56 = isupply[floor((57 * tcode - 20n) / 20n + 0.5)] * 1e3
echo "step_min_lsb = $&step_min"
echo "ictl_s_code0_ua = $&code0"
echo "ictl_s_code56_ua = $&code56"
echo "ictl_s_code127_ua = $&code127"
let step_msb1 = steps[15]
let step_msb2 = steps[31]
let step_msb3 = steps[47]
let step_msb4 = steps[63]
let step_msb5 = steps[79]
let step_msb6 = steps[95]
let step_msb7 = steps[111]
echo "step_msb1_lsb = $&step_msb1"
echo "step_msb2_lsb = $&step_msb2"
echo "step_msb3_lsb = $&step_msb3"
echo "step_msb4_lsb = $&step_msb4"
echo "step_msb5_lsb = $&step_msb5"
echo "step_msb6_lsb = $&step_msb6"
echo "step_msb7_lsb = $&step_msb7"
echo "dac_supply_ma = $&supply56"
.endc

.end
