* stand-in macro for the lock control tests: ictl_m moves to 100 uA with time constant tau,
* starting from the level that vint reached from {start} before release, with a spike of {glitch}
* amperes for 2 ns at 16.75 us after release; ready rises 24.75 us after release, the count of the
* real macro's lock_det at tt
.subckt csf_top inp inn outp outn vcm clk_ref code6 code5 code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd gnd logic_static=0 code=56 trim=8
vcm vcm gnd 2.0
vrelease x0 gnd pwl(0 {start} 3u {start} 3.01u 1)
rtau x0 vint 1k
ctau vint gnd {tau/1k}
gictl gnd ictl_mo vint gnd 1e-4
vprobe_m ictl_mo gnd 0
iglitch gnd ictl_mo pwl(0 0 19.75u 0 19.751u {glitch} 19.753u {glitch} 19.754u 0)
vready ready gnd pwl(0 0 27.75u 0 27.76u 1.2)
rout outp outn 1k
rin inp inn 1k
.ends csf_top

.subckt sg13g2_buf_1 x a vdd vss
rbuf x a 1k
.ends sg13g2_buf_1
