slave lpf5 -3 dB frequency and passband gain at three control currents
.include $ROOT/ip/lpf5.sp

* SUPPLY AND BIAS
* bias_gen gives vcm as in the macro. The control current comes from an ideal source, sourced from
* vcc as dac7 does, at the dac bench's codes 0, 56 and 126 at tt.
vcc vcc 0 {vdd}
vpdn pdn 0 {vdd}
xbias pdn ibleed ib1 ib2 ib3 vcm vcc 0 bias_gen
xqbl ibleed ibleed 0 0 npn13G2 Nx=1 selft=0
xqb1 ib1 ib1 0 0 npn13G2 Nx=1 selft=0
xqb2 ib2 ib2 0 0 npn13G2 Nx=1 selft=0
xqb3 ib3 ib3 0 0 npn13G2 Nx=1 selft=0
cvcm vcm 0 0.5p

ictl vcc ictl 100.24u

* VGA AND ADC
vsig sig 0 dc 0 ac 1
bvgap vgap 0 v=v(vcm)+0.5*v(sig)
bvgan vgan 0 v=v(vcm)-0.5*v(sig)
rvgap vgap inp 200
rvgan vgan inn 200
cadcp outp 0 2p
cadcn outn 0 2p

xslave inp inn outp outn ictl vcm vcc 0 pdn lpf5

.save v(outp) v(outn) v(vcm)

.control
set currents = ( 20u 100.24u 200.5u )
set codes = ( 0 56 126 )
let k = 1
while k le 3
  set code = $codes[$&k]
  alter ictl dc = $currents[$&k]
  ac dec 100 100k 300meg

  * GAIN, from the VGA's source to the ADC input
  let gain_db = db(v(outp) - v(outn))
  let passband = gain_db[0]
  let peak = vecmax(gain_db) - passband
  let target = passband - 3
  let f3db = -1
  meas ac f3db when gain_db=target fall=1 > /dev/null
  let f3db_mhz = f3db/1e6
  echo f3db_{$code}_mhz = $&f3db_mhz
  echo peak_{$code}_db = $&peak
  if k eq 2
    echo gain_db = $&passband
  end
  let k = k + 1
end
.endc

.end
