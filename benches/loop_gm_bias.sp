loop gain of the gm_bias beta-helper loop in the slave and the master
.include $ROOT/ip/lpf5.sp
.include $ROOT/ip/biquad_master.sp

* Method: Bode's return ratio of the Q1 array, by a unit current into c1 and a replica Q1 unit, keeping the dc point and every load.
* With the injection i into c1 and the returned current h*i (eight replica collector currents,
* taken into c1), the return ratio is T = -h/(1+h).

* SUPPLIES
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
vvcm vcm 0 2.2

* SLAVE AT 20 AND 200 UA
isl vcc ictl_sl 20u
xsl inp_sl inn_sl outp_sl outn_sl ictl_sl vcm vcc 0 pdn lpf5
rsl_p inp_sl vcm 200
rsl_n inn_sl vcm 200
csl_p outp_sl 0 2p
csl_n outn_sl 0 2p

ish vcc ictl_sh 200u
xsh inp_sh inn_sh outp_sh outn_sh ictl_sh vcm vcc 0 pdn lpf5
rsh_p inp_sh vcm 200
rsh_n inn_sh vcm 200
csh_p outp_sh 0 2p
csh_n outn_sh 0 2p

* MASTER AT 40 AND 160 UA
iml vcc ictl_ml 40u
xml vcm vcm lpp_ml lpn_ml ictl_ml vcm vcc 0 pdn biquad_master
imh vcc ictl_mh 160u
xmh vcm vcm lpp_mh lpn_mh ictl_mh vcm vcc 0 pdn biquad_master

* REPLICA Q1 UNIT
* Its base follows vtune through a controlled source and its collector is held at the c1 level at
* dc only, so it reads one unit's transconductance without loading either node.
.subckt q1_replica c1 vtune
ebase b 0 vtune 0 1
ecoll cdc 0 c1 0 1
lcoll cdc cac 1e6
ccoll cac 0 1
vsense cac c 0
xq c b e 0 npn13G2 Nx=1 selft=0
xr e 0 0 rsil w=1u l=200u
.ends q1_replica

* INJECTION
iinj_sl 0 xsl.xbias.c1 dc 0 ac 1
xrep_sl xsl.xbias.c1 xsl.vtune q1_replica
iinj_sh 0 xsh.xbias.c1 dc 0 ac 1
xrep_sh xsh.xbias.c1 xsh.vtune q1_replica
iinj_ml 0 xml.xbias.c1 dc 0 ac 1
xrep_ml xml.xbias.c1 xml.vtune q1_replica
iinj_mh 0 xmh.xbias.c1 dc 0 ac 1
xrep_mh xmh.xbias.c1 xmh.vtune q1_replica

.save v.xrep_sl.vsense#branch v.xrep_sh.vsense#branch v.xrep_ml.vsense#branch v.xrep_mh.vsense#branch

.control
ac dec 40 100k 20g

let h_sl = -8*v.xrep_sl.vsense#branch
let t_sl = -h_sl/(1+h_sl)
let tdb_sl = db(t_sl)
let tph_sl = cph(t_sl)*180/pi
meas ac f_sl when tdb_sl=0 fall=1 > /dev/null
meas ac ph_sl find tph_sl at=f_sl > /dev/null
let pm_gm_bias_slave_lo_deg = 180 + ph_sl
let ugf_gm_bias_slave_lo_mhz = f_sl/1e6

let h_sh = -8*v.xrep_sh.vsense#branch
let t_sh = -h_sh/(1+h_sh)
let tdb_sh = db(t_sh)
let tph_sh = cph(t_sh)*180/pi
meas ac f_sh when tdb_sh=0 fall=1 > /dev/null
meas ac ph_sh find tph_sh at=f_sh > /dev/null
let pm_gm_bias_slave_hi_deg = 180 + ph_sh
let ugf_gm_bias_slave_hi_mhz = f_sh/1e6

let h_ml = -8*v.xrep_ml.vsense#branch
let t_ml = -h_ml/(1+h_ml)
let tdb_ml = db(t_ml)
let tph_ml = cph(t_ml)*180/pi
meas ac f_ml when tdb_ml=0 fall=1 > /dev/null
meas ac ph_ml find tph_ml at=f_ml > /dev/null
let pm_gm_bias_master_lo_deg = 180 + ph_ml
let ugf_gm_bias_master_lo_mhz = f_ml/1e6

let h_mh = -8*v.xrep_mh.vsense#branch
let t_mh = -h_mh/(1+h_mh)
let tdb_mh = db(t_mh)
let tph_mh = cph(t_mh)*180/pi
meas ac f_mh when tdb_mh=0 fall=1 > /dev/null
meas ac ph_mh find tph_mh at=f_mh > /dev/null
let pm_gm_bias_master_hi_deg = 180 + ph_mh
let ugf_gm_bias_master_hi_mhz = f_mh/1e6

let pm_gm_bias_deg = pm_gm_bias_slave_lo_deg
if pm_gm_bias_slave_hi_deg < pm_gm_bias_deg
  let pm_gm_bias_deg = pm_gm_bias_slave_hi_deg
end
if pm_gm_bias_master_lo_deg < pm_gm_bias_deg
  let pm_gm_bias_deg = pm_gm_bias_master_lo_deg
end
if pm_gm_bias_master_hi_deg < pm_gm_bias_deg
  let pm_gm_bias_deg = pm_gm_bias_master_hi_deg
end

echo pm_gm_bias_slave_lo_deg = $&pm_gm_bias_slave_lo_deg
echo ugf_gm_bias_slave_lo_mhz = $&ugf_gm_bias_slave_lo_mhz
echo pm_gm_bias_slave_hi_deg = $&pm_gm_bias_slave_hi_deg
echo ugf_gm_bias_slave_hi_mhz = $&ugf_gm_bias_slave_hi_mhz
echo pm_gm_bias_master_lo_deg = $&pm_gm_bias_master_lo_deg
echo ugf_gm_bias_master_lo_mhz = $&ugf_gm_bias_master_lo_mhz
echo pm_gm_bias_master_hi_deg = $&pm_gm_bias_master_hi_deg
echo ugf_gm_bias_master_hi_mhz = $&ugf_gm_bias_master_hi_mhz
echo pm_gm_bias_deg = $&pm_gm_bias_deg
.endc

.end
