return ratio of the bias_gen core loop and the impedance of vcm

* The core loop closes inside the cell, so no probe can go in series with it. Its return ratio is
* Bode's for the gate transconductance of xm4: a test current across the device gives z = -vg/i,
* and T = gm z/(1 - gm z) with gm from the same operating point. This keeps the operating point
* and every load, and it matched Middlebrook's double injection in a copy of the cell broken at
* the same gates within 0.01 dB and 0.1 degree.

* SUPPLY AND LOADS
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbg pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p  $ gates and wire on the vcm spine

* TEST CURRENTS
icore vcc xbg.na dc 0 ac 0
ivcm 0 vcm dc 0 ac 0

.save v(xbg.pg) v(vcm) v(vcc)

.control
op
let vnom = v(vcc)
set vnom = "$&vnom"

* The core is a positive-feedback loop whose return ratio stays near -9.7 dB up to its first pole
* and falls beyond it, so it has no crossover. Its margin is then printed as 180 degrees with a
* crossover of 0, next to its peak return ratio.
set pm_core = 180
set ugf_core = 0
set peak_core = -200
set zvcm_1k = 0
set zvcm_1m = 0
set start_leak = 0

* SUPPLY SWEEP, 3.0 V, the corner vdd and 3.6 V
foreach vset 3.0 $vnom 3.6
  alter vcc dc = $vset
  alter vpdn dc = $vset

  * OPERATING POINT
  op
  let icore_dc = abs(@n.xbg.xm4.nsg13_hv_pmos[ids])
  let leak = abs(@n.xbg.xms.nsg13_hv_pmos[ids])*1e9
  let gm_core = @n.xbg.xm4.nsg13_hv_pmos[gm]
  set gm_core = "$&gm_core"
  if icore_dc < 1e-6
    echo "core did not start at vcc $vset"
    set pm_core = 0
  end
  if leak > $start_leak
    set start_leak = "$&leak"
  end

  * CORE, xm4
  alter @icore[acmag] = 1
  alter @ivcm[acmag] = 0
  ac dec 40 1k 10g
  let gz = $gm_core*v(xbg.pg)
  let t = gz/(1 - gz)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  let peak = vecmax(tdb)
  if peak > $peak_core
    set peak_core = "$&peak"
  end
  if peak > 0
    let fc = -1
    let phc = 0
    meas ac fc when tdb=0 cross=last > /dev/null
    meas ac phc find tph at=fc > /dev/null
    let phw = phc - 360*floor((phc + 180)/360)
    let pm = 180 - abs(phw)
    if fc < 0
      let pm = 0
    end
    if pm < $pm_core
      set pm_core = "$&pm"
      let fmhz = fc/1e6
      set ugf_core = "$&fmhz"
    end
  end

  * VCM, the stack's own impedance with the 2 pF and the spine's gates
  alter @icore[acmag] = 0
  alter @ivcm[acmag] = 1
  ac dec 10 1k 10meg
  let zk = mag(v(vcm))/1e3
  let z_1k = zk[0]
  meas ac z_1m find zk at=1e6 > /dev/null
  if z_1k > $zvcm_1k
    set zvcm_1k = "$&z_1k"
  end
  if z_1m > $zvcm_1m
    set zvcm_1m = "$&z_1m"
  end
end

echo pm_bias_core_deg = $pm_core
echo ugf_bias_core_mhz = $ugf_core
echo peak_bias_core_db = $peak_core
echo zvcm_1k_kohm = $zvcm_1k
echo zvcm_1m_kohm = $zvcm_1m
echo startup_leak_na = $start_leak
.endc

.end
