common-mode loop stability of the filters and the reference driver

* Return ratio T = -Zyx*Zxy/(Zxx*Zyy) from current injection into the error pair's source node x and the mirror gate y, equal to a double-injection break at the pair's drain.

.include $ROOT/ip/lpf5.sp
.include $ROOT/ip/biquad_master.sp

* SUPPLY AND BIAS
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vpdn pdn 0 {vdd}
vcm vcm 0 2.09                                  ; bias_gen's vcm, 2.08 to 2.09 V at every corner
xbg pdn ibleed ib1 ib2 ib3 vcmbg vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0

* SLAVE WITH THE VGA AND ADC LOADS
islave vcc ictl_s 20u
vvgap vgap vcm 0
vvgan vgan vcm 0
rvgap vgap inp 200
rvgan vgan inn 200
xslave inp inn outp outn ictl_s vcm vcc 0 pdn lpf5
cadcp outp 0 2p
cadcn outn 0 2p

* MASTER WITH ITS REFERENCE DRIVER AND DETECTOR, clock held low
vclk clk 0 0
imaster vcc ictl_m 40u
xref clk sqp sqn lop lon vcm vcc vddd 0 ib1 pdn ref_driver
xmaster sqp sqn lpp lpn ictl_m vcm vcc 0 pdn biquad_master
xpd lop lon lpp lpn ipdp ipdn vcm vcc 0 ib2 pdn phase_det
vipdp ipdp 0 {vdd-1}
vipdn ipdn 0 {vdd-1}

* INJECTION, pair sources and mirror gate of every loop
ix_s1a 0 xslave.xl1.sa dc 0 ac 0
ix_s1b 0 xslave.xl1.sb dc 0 ac 0
iy_s1 0 xslave.xl1.g dc 0 ac 0
ix_s2a 0 xslave.xl2.sa dc 0 ac 0
ix_s2b 0 xslave.xl2.sb dc 0 ac 0
iy_s2 0 xslave.xl2.g dc 0 ac 0
ix_s3a 0 xslave.xl3.sa dc 0 ac 0
ix_s3b 0 xslave.xl3.sb dc 0 ac 0
iy_s3 0 xslave.xl3.g dc 0 ac 0
ix_s4a 0 xslave.xl4.sa dc 0 ac 0
ix_s4b 0 xslave.xl4.sb dc 0 ac 0
iy_s4 0 xslave.xl4.g dc 0 ac 0
ix_s5a 0 xslave.xl5.sa dc 0 ac 0
ix_s5b 0 xslave.xl5.sb dc 0 ac 0
iy_s5 0 xslave.xl5.g dc 0 ac 0
ix_mba 0 xmaster.xlbp.sa dc 0 ac 0
ix_mbb 0 xmaster.xlbp.sb dc 0 ac 0
iy_mb 0 xmaster.xlbp.g dc 0 ac 0
ix_mla 0 xmaster.xllp.sa dc 0 ac 0
ix_mlb 0 xmaster.xllp.sb dc 0 ac 0
iy_ml 0 xmaster.xllp.g dc 0 ac 0
ix_ra 0 xref.sa dc 0 ac 0                       ; one side of the degenerated error pair is enough, a gate break agrees within 1 degree
ix_rb 0 xref.sa dc 0 ac 0
iy_r 0 xref.pcm dc 0 ac 0

.save v(xslave.xl1.sa) v(xslave.xl1.sb) v(xslave.xl1.g) v(xslave.xl2.sa) v(xslave.xl2.sb) v(xslave.xl2.g)
.save v(xslave.xl3.sa) v(xslave.xl3.sb) v(xslave.xl3.g) v(xslave.xl4.sa) v(xslave.xl4.sb) v(xslave.xl4.g)
.save v(xslave.xl5.sa) v(xslave.xl5.sb) v(xslave.xl5.g) v(xmaster.xlbp.sa) v(xmaster.xlbp.sb) v(xmaster.xlbp.g)
.save v(xmaster.xllp.sa) v(xmaster.xllp.sb) v(xmaster.xllp.g) v(xref.sa) v(xref.pcm)

.control
set tags = ( s1 s2 s3 s4 s5 mb ml r )
set names = ( slave_n1 slave_n2 slave_n3 slave_n4 slave_n5 master_bp master_lp ref_cm )
set xa = ( xslave.xl1.sa xslave.xl2.sa xslave.xl3.sa xslave.xl4.sa xslave.xl5.sa xmaster.xlbp.sa xmaster.xllp.sa xref.sa )
set xb = ( xslave.xl1.sb xslave.xl2.sb xslave.xl3.sb xslave.xl4.sb xslave.xl5.sb xmaster.xlbp.sb xmaster.xllp.sb xref.sa )
set yg = ( xslave.xl1.g xslave.xl2.g xslave.xl3.g xslave.xl4.g xslave.xl5.g xmaster.xlbp.g xmaster.xllp.g xref.pcm )
set slave_ictl = ( 20u 200u )
set master_ictl = ( 40u 160u )
set sides = ( lo hi )
set pms = ( )

* SWEEP, every loop at the low end, the filter loops again at the high end
let e = 1
while e le 2
  alter islave dc = $slave_ictl[$&e]
  alter imaster dc = $master_ictl[$&e]
  let loops = 9 - e
  let k = 1
  while k le loops
    set tag = $tags[$&k]
    set na = $xa[$&k]
    set nb = $xb[$&k]
    set ny = $yg[$&k]

    alter ix_{$tag}a acmag = 0.5
    alter ix_{$tag}b acmag = 0.5
    ac dec 40 10k 10g
    alter ix_{$tag}a acmag = 0
    alter ix_{$tag}b acmag = 0
    let zxx = (v({$na}) + v({$nb}))/2
    let zyx = v({$ny})
    set xrun = $curplot

    alter iy_{$tag} acmag = 1
    ac dec 40 10k 10g
    alter iy_{$tag} acmag = 0
    let zxy = (v({$na}) + v({$nb}))/2
    let zyy = v({$ny})

    let t = -{$xrun}.zyx*zxy/({$xrun}.zxx*zyy)
    let t_db = db(t)
    let t_ph = cph(t)*180/pi
    let fc = 0
    let phc = -180
    meas ac fc when t_db=0 fall=1 > /dev/null
    meas ac phc find t_ph at=fc > /dev/null
    let pm = 180 + phc
    if fc eq 0
      let pm = 0
    end
    set pms = ( $pms "$&pm" )
    destroy $xrun
    let k = k + 1
  end
  let e = e + 1
end

* REPORT, the worst of all loops last
let worst = 180
let i = 1
let e = 1
while e le 2
  set side = $sides[$&e]
  let loops = 9 - e
  let k = 1
  while k le loops
    set name = $names[$&k]
    let pm = $pms[$&i]
    if k eq 8
      echo pm_{$name}_deg = $&pm
    else
      echo pm_cmfb_{$name}_{$side}_deg = $&pm
    end
    if pm lt worst
      let worst = pm
    end
    let i = i + 1
    let k = k + 1
  end
  let e = e + 1
end
echo pm_cmfb_deg = $&worst
.endc

.end
