* lock detector, the change of vint over a window of reference periods against a small threshold
.subckt lock_det vint az azb tap tapb clk quiet lost vcc vddd gnd pdn

* POWER-DOWN COMPLEMENT
xmip pdb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; logic only
xmin pdb pdn gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; logic only

* BIAS, 2 UA FROM ONE RHIGH
* The threshold resistors below are rhigh too, so the threshold is a resistor ratio times vcc
* less one Vsg.
xmref pb pb vcc vcc sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u     ; low Vsd of saturation for the follower source
xrref pb lo_ref gnd rhigh w=0.5u l=410u          ; with xrlo about 1.25 Mohm
xrlo lo_ref nref gnd rhigh w=0.5u l=50u           ; lower range edge, 0.11 of vcc less one Vsg
xmren nref pdn gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; switch, no current in power-down
xhpb pb pdn vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; switch

* FOLLOWER OF VINT WITH THRESHOLD TAPS
* Only its gate sits on vint. Taps tap_hi and tap_lo lie one threshold above and below tap_mid.
xmfs tap_hi pb vcc vcc sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2 uA
xrth1 tap_hi tap_mid gnd rhigh w=2u l=4u          ; threshold, about 2.2 kohm with its heads
xrth2 tap_mid tap_lo gnd rhigh w=2u l=4u
xmf gnd vint tap_lo tap_lo sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; small gate, a few fF on vint

* SAMPLE SWITCHES
* Both plates sit on tap_mid while az samples. With tap high the rising comparator's plate moves
* to tap_lo and the falling one's to tap_hi, so each sees the change of vint less or plus one
* threshold.
xmsr1 plate_r tap tap_mid vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xmsr2 plate_r tapb tap_lo vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
xmsf1 plate_f tap tap_mid vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch
xmsf2 plate_f tapb tap_hi vcc sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch

* RISING COMPARATOR, two auto-zeroed stages
xcsr plate_r xr1 cap_cmim w=18.3u l=18.3u         ; 0.5 pF
xmnr1 yr1 xr1 gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; gain near 100 at 1 uA
xmpr1 yr1 pb vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 1 uA
xmazr1 xr1 az yr1 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; switch
xmdr1 xr1 azb xr1 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; dummy, takes back the switch's charge
xccr yr1 xr2 cap_cmim w=8.2u l=8.2u               ; 0.1 pF
xcdr xr2 gnd cap_cmim w=8.2u l=8.2u               ; halves the first stage's swing, so xr2 never falls below gnd
xmnr2 yr2 xr2 gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpr2 yr2 pb vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmazr2 xr2 az yr2 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; switch

* FALLING COMPARATOR, the same
xcsf plate_f xf1 cap_cmim w=18.3u l=18.3u
xmnf1 yf1 xf1 gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf1 yf1 pb vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmazf1 xf1 az yf1 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; switch
xmdf1 xf1 azb xf1 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; dummy
xccf yf1 xf2 cap_cmim w=8.2u l=8.2u
xcdf xf2 gnd cap_cmim w=8.2u l=8.2u
xmnf2 yf2 xf2 gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf2 yf2 pb vcc vcc sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmazf2 xf2 az yf2 gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; switch

* RANGE OF VINT
* The edges catch the integrator held at a rail, 0.03 V above gnd or 0.1 V below vcc. The lower
* edge is lo_ref (0.22 to 0.30 V), below which ictl_m is within a few uA of vi_conv's floor. The
* upper edge is vcc less the Vsg of xmhi1 at 0.25 uA, as pb (2.0 to 2.7 V). There vi_conv's input
* pair has used up its tail's headroom and ictl_m has stopped rising. The loop locks between
* 0.55 V (bcs, -20 C) and 1.71 V (wcs, 85 C, 3.0 V).
xmlt lt pb vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 0.25 uA tail
xmlv lo_d vint lt lt sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; small gate on vint
xmlr lo_out lo_ref lt lt sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmld lo_d lo_d gnd gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlm lo_out lo_d gnd gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmlo below_lo lo_out gnd gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; lo_out swings 0 to about 1 V
xmlop below_lo pb vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 0.25 uA
xmhi1 below_hi vint vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; density of xmref
xmhi2 below_hi nb gnd gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; 0.25 uA
xmnb nb pb vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 0.25 uA
xmnd nb nb gnd gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RESULT, quiet = not rising, not falling and in range
xmir rise_n yr2 vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; long, little current while yr2 sits at its trip in az
xmin2 rise_n yr2 gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmil above_lo below_lo vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminl above_lo below_lo gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq1 quiet_n rise_n vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq2 quiet_n yf2 vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq3 quiet_n below_hi vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmq4 quiet_n above_lo vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqn1 quiet_n rise_n q1 gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn2 q1 yf2 q2 gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn3 q2 below_hi q3 gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn4 q3 above_lo gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MISSING CLOCK
* Each node charges at 0.25 uA and is emptied while clk is high (miss_lo) or low (miss_hi), so
* a clock stopped either way trips one of them within a few microseconds.
xmcl miss_lo pb vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 0.25 uA
xmdl miss_lo clk gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; switch
xccl miss_lo gnd cap_cmim w=12.9u l=12.9u         ; 0.25 pF, 1 V/us
xmkp clkb clk vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn clkb clk gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmch miss_hi pb vcc vcc sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdh miss_hi clkb gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; switch
xcch miss_hi gnd cap_cmim w=12.9u l=12.9u
xmpl miss_lo pdb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; switch, empty in power-down
xmph miss_hi pdb gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; switch
xmap1 ma miss_lo vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; long, the inputs ramp slowly
xmap2 alive miss_hi ma vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xman1 alive miss_lo gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xman2 alive miss_hi gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUTS TO THE LOGIC, on vddd
* The inputs swing to vcc. A high input only turns the PMOS further off.
xmoqp quiet quiet_n vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoqn quiet quiet_n gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmolp lost alive vddd vddd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoln lost alive gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS, estimated
cwtap tap_mid gnd 5f
cwxr xr1 gnd 3f
cwxf xf1 gnd 3f
cwq quiet gnd 10f                                ; route to the logic
cwl lost gnd 10f
cwclk clk gnd 10f                                ; clk_ref branch
.ends lock_det
