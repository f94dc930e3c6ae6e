* csf macro, I channel
.subckt csf_top inp inn outp outn vcm clk_ref code6 code5 code4 code3 code2 code1 code0
+ trim3 trim2 trim1 trim0 pd vint ready vcc vddd gnd logic_static=0 code=56 trim=8 slave=1 ready_det=1

* BIAS AND REFERENCE
xbias pdn ibleed ib1 ib2 ib3 vcm vcc gnd bias_gen
xref clk_ref sqp sqn lop lon vcm vcc vddd gnd ib1 pdn ref_driver

* MASTER LOOP
xmaster sqp sqn lpp lpn ictl_m vcm vcc gnd pdn biquad_master
xpd lop lon lpp lpn ipdp ipdn vcm vcc gnd ib2 pdn phase_det
xint ipdp ipdn vint vcc gnd ib3 rst acq acqb pdn loop_int
xvi vint ictl_mo ref_lo ref_hi t3 t2 t1 t0 vcc gnd ibleed pdn vi_conv
vprobe_m ictl_mo ictl_m 0                      ; 0 V ammeter for the benches, no circuit function

* SLAVE
* Lock sessions of the benches that hold vint afterwards leave the slave and the DAC out, at half
* the CPU. They come after the loop blocks, so the loop's mismatch draws do not change, and the
* runner checks ictl_m at the held vint against the lock.
.if (slave == 1)
xdac ref_lo ref_hi ictl_so m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 vcc gnd pdn dac7
vprobe_s ictl_so ictl_s 0                      ; 0 V ammeter for the benches
xslave inp inn outp outn ictl_s vcm vcc gnd pdn lpf5
.endif

* CONTROL LOGIC, last so that the analog mismatch draws never depend on it
xctrl clk_ref pd code6 code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0
+ vcc_ok pdn rst acq acqb m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 t3 t2 t1 t0 ready lock_quiet lock_lost
+ lock_az lock_azb lock_tap lock_tapb vcc vddd gnd csf_ctrl
+ logic_static={logic_static} code={code} trim={trim} code_lines={slave}

* VCC PRESENT AND LOCK DETECTORS, after the logic for the same reason
xvccdet vcc_ok vcc vddd gnd vcc_det
* The lock sessions of the held benches end at lock, before any window is read, and leave
* lock_det out (ready_det=0), since it makes a lock record about a third dearer.
.if (ready_det == 1)
xlock vint lock_az lock_azb lock_tap lock_tapb clk_ref lock_quiet lock_lost vcc vddd gnd pdn lock_det
.else
rquiet lock_quiet gnd 1meg                     ; never quiet, never lost
rlost lock_lost gnd 1meg
.endif

* WIRE LOADS, estimated
cwvint vint gnd 50f                            ; test pin route
cwim ictl_m gnd 40f
cwlo ref_lo gnd 30f
cwhi ref_hi gnd 30f
cwvcm vcm gnd 200f                             ; vcm spine to every node load
.ends csf_top
