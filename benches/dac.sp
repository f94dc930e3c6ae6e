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
vl0 l0s 0 pulse(0 {vdd} {tcode} {tedge} {tedge} {tcode-tedge} {2*tcode})
vl1 l1s 0 pulse(0 {vdd} {2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vl2 l2s 0 pulse(0 {vdd} {4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vl3 l3s 0 pulse(0 {vdd} {8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vm0 m0s 0 pwl(0 0 {16*tcode} 0 {16*tcode+tedge} {vdd})
vm1 m1s 0 pwl(0 0 {32*tcode} 0 {32*tcode+tedge} {vdd})
vm2 m2s 0 pwl(0 0 {48*tcode} 0 {48*tcode+tedge} {vdd})
vm3 m3s 0 pwl(0 0 {64*tcode} 0 {64*tcode+tedge} {vdd})
vm4 m4s 0 pwl(0 0 {80*tcode} 0 {80*tcode+tedge} {vdd})
vm5 m5s 0 pwl(0 0 {96*tcode} 0 {96*tcode+tedge} {vdd})
vm6 m6s 0 pwl(0 0 {112*tcode} 0 {112*tcode+tedge} {vdd})
rl0 l0s l0 2k
rl1 l1s l1 2k
rl2 l2s l2 2k
rl3 l3s l3 2k
rm0 m0s m0 2k
rm1 m1s m1 2k
rm2 m2s m2 2k
rm3 m3s m3 2k
rm4 m4s m4 2k
rm5 m5s m5 2k
rm6 m6s m6 2k

* DAC AND LOAD
xdac ref_lo ref_hi iout m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 vcc_dac 0 vcc dac7
vprobe iout iin 0
xload iin vtune vcc 0 vcc gm_bias

* KLU stopped one fast_hot mismatch sample at a code edge (timestep too small at iout); the
* default solver gives the same steps to 1e-4 LSB there and runs through.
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
