tuning loop, master phase at the reference frequency against ictl_m
.include $ROOT/ip/bias_gen.sp
.include $ROOT/ip/phase_det.sp
.include $ROOT/ip/gm_cell.sp
.include $ROOT/ip/node_load.sp
.include $ROOT/ip/cap_unit.sp
.include $ROOT/ip/gm_bias.sp
.include $ROOT/ip/idle_det.sp
.include $ROOT/ip/biquad_master.sp

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0

* MASTER, ideal control current, AC between its inputs
iictl vcc ictl dc {ictl_lock}
cwim ictl 0 40f
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5
xm inp inn lpp lpn ictl vcm vcc 0 pdn biquad_master

* DETECTOR AS THE LOAD, LO held, outputs at the conveyor's input level
vlop lop vcm 0.15
vlon lon vcm -0.15
xpd lop lon lpp lpn ioutp ioutn vcm vcc 0 ib2 pdn phase_det
vop ioutp 0 {vconv}
von ioutn 0 {vconv}

.option method=gear reltol=1e-4
.save v(lpp) v(lpn)
.control
* fine steps near lock, coarse ones for the capture range
let ratio = vector(23)
compose ratio values 0.6 0.7 0.8 0.85 0.9 0.94 0.96 0.97 0.98 0.99 0.995 1.0 1.005 1.01 1.02 1.03 1.04 1.06 1.1 1.15 1.2 1.3 1.4
let ilock = @iictl[dc]
let k = 0
while k lt length(ratio)
  let iset = ilock*ratio[k]
  alter iictl dc = $&iset
  ac lin 1 2meg 2meg
  let h = v(lpp) - v(lpn)
  let hre = real(h)
  let him = imag(h)
  echo "master_point $&iset $&hre $&him"
  setplot const
  let k = k + 1
end

alter iictl dc = $&ilock
ac dec 200 200k 20meg
let h = v(lpp) - v(lpn)
wrdata master_ac.txt h
.endc
.end
