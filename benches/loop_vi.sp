tuning loop, V-I gain at the locked vint
.include $ROOT/ip/bias_gen.sp
.include $ROOT/ip/vi_conv.sp
.include $ROOT/ip/gm_bias.sp

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0

* V-I CONVERTER INTO THE MASTER'S BIAS CELL, trim code 8
vvint vint 0 dc {vint_lock} ac 1
vt3 t3 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xvi vint ictl_vi ref_lo ref_hi t3 t2 t1 t0 vcc 0 ibleed pdn vi_conv
vim ictl_vi ictl 0
cwim ictl 0 40f
xgb ictl vtune vcc 0 pdn gm_bias
vlo ref_lo 0 {vdd-0.9}
vhi ref_hi 0 {vdd-0.9}

.option method=gear reltol=1e-4
.save i(vim) v(vint)
.control
op
let ictl_lock_ua = i(vim)*1e6
echo "vi_ictl_at_lock_ua = $&ictl_lock_ua"

dc vvint 0 1.6 0.005
wrdata vi_dc.txt i(vim)

ac dec 20 100 100meg
wrdata vi_ac.txt i(vim)
.endc
.end
