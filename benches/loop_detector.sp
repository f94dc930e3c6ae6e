tuning loop, detector current against ictl_m with the master and the reference driver
.include $ROOT/ip/bias_gen.sp
.include $ROOT/ip/ref_driver.sp
.include $ROOT/ip/phase_det.sp
.include $ROOT/ip/gm_cell.sp
.include $ROOT/ip/node_load.sp
.include $ROOT/ip/cap_unit.sp
.include $ROOT/ip/gm_bias.sp
.include $ROOT/ip/idle_det.sp
.include $ROOT/ip/biquad_master.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd_d vddd 0 {vddd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0

* REFERENCE CLOCK through a kit buffer on vddd
vclk clk_src 0 pulse(0 {vddd} 0.25u 1n 1n 0.249u 0.5u)
xclkbuf clk_ref clk_src vddd 0 sg13g2_buf_1
xref clk_ref sqp sqn lop lon vcm vcc vddd 0 ib1 pdn ref_driver

* MASTER, ideal control current stepped by 1 and 2%
* Each step holds for six reference periods, and the script averages the last two.
iictl vcc ictl pwl(0 {ictl_lock} 5u {ictl_lock} 5.02u {1.01*ictl_lock} 8u {1.01*ictl_lock}
+ 8.02u {0.99*ictl_lock} 11u {0.99*ictl_lock} 11.02u {1.02*ictl_lock} 14u {1.02*ictl_lock}
+ 14.02u {0.98*ictl_lock})
cwim ictl 0 40f
xm sqp sqn lpp lpn ictl vcm vcc 0 pdn biquad_master

* DETECTOR, outputs at the conveyor's input level
xpd lop lon lpp lpn ioutp ioutn vcm vcc 0 ib2 pdn phase_det
vop ioutp 0 {vconv}
von ioutn 0 {vconv}

.option method=gear reltol=1e-4
.save i(vop) i(von) v(lpp) v(lpn)
.control
tran 2n 17u 0 2n
let idiff = i(von) - i(vop)
let lp = v(lpp) - v(lpn)
wrdata detector_tran.txt idiff lp
.endc
.end
