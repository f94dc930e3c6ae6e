.subckt csf_ctrl clk pd code6 code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0
+ vcc_ok pdn rst acq acqb m6 m5 m4 m3 m2 m1 m0 l3 l2 l1 l0 t3 t2 t1 t0 ready quiet lost az azb tap tapb
+ vcc vddd gnd
+ logic_static=0 code=56 trim=8 code_lines=1

.if (logic_static == 0)

* LOGIC
* The image is built from rtl/csf_ctrl_cosim.sv and rtl/csf_ctrl.sv before any run. Unknown outputs
* are driven low, so an unreset logic leaves the macro powered down.
.model mctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/csf_ctrl.vvp"])
.model mtodigital adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model mtoanalog dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n)
ain [clk pd code6 code5 code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 quiet lost vcc_ok]
+ [clk_d pd_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d trim3_d trim2_d trim1_d trim0_d
+ quiet_d lost_d vcc_ok_d] mtodigital
alogic [clk_d pd_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d trim3_d trim2_d trim1_d trim0_d
+ quiet_d lost_d vcc_ok_d]
+ [run_d int_rst_d acq_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d l3_d l2_d l1_d l0_d t3_d t2_d t1_d t0_d
+ az_d tap_d ready_d] mctrl
aout [run_d int_rst_d acq_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d l3_d l2_d l1_d l0_d t3_d t2_d t1_d t0_d
+ az_d tap_d ready_d]
+ [run_a int_rst_a acq_a m6_a m5_a m4_a m3_a m2_a m1_a m0_a l3_a l2_a l1_a l0_a t3_a t2_a t1_a t0_a
+ az_a tap_a ready_a] mtoanalog

* BUFFERS
xbuf_run run_v run_a vddd gnd sg13g2_buf_1
xbuf_int_rst int_rst_v int_rst_a vddd gnd sg13g2_buf_1
xbuf_acq acq_v acq_a vddd gnd sg13g2_buf_1
* Without the DAC (code_lines=0) its lines drive nothing, and their buffers and shifters would
* cost a quarter of a lock session's device evaluations.
.if (code_lines == 1)
xbuf_m6 m6_v m6_a vddd gnd sg13g2_buf_1
xbuf_m5 m5_v m5_a vddd gnd sg13g2_buf_1
xbuf_m4 m4_v m4_a vddd gnd sg13g2_buf_1
xbuf_m3 m3_v m3_a vddd gnd sg13g2_buf_1
xbuf_m2 m2_v m2_a vddd gnd sg13g2_buf_1
xbuf_m1 m1_v m1_a vddd gnd sg13g2_buf_1
xbuf_m0 m0_v m0_a vddd gnd sg13g2_buf_1
xbuf_l3 l3_v l3_a vddd gnd sg13g2_buf_1
xbuf_l2 l2_v l2_a vddd gnd sg13g2_buf_1
xbuf_l1 l1_v l1_a vddd gnd sg13g2_buf_1
xbuf_l0 l0_v l0_a vddd gnd sg13g2_buf_1
.endif
xbuf_t3 t3_v t3_a vddd gnd sg13g2_buf_1
xbuf_t2 t2_v t2_a vddd gnd sg13g2_buf_1
xbuf_t1 t1_v t1_a vddd gnd sg13g2_buf_1
xbuf_t0 t0_v t0_a vddd gnd sg13g2_buf_1
xbuf_az az_v az_a vddd gnd sg13g2_buf_1
xbuf_tap tap_v tap_a vddd gnd sg13g2_buf_1
xbuf_ready ready ready_a vddd gnd sg13g2_buf_1

.else

* STATIC LINES
* For operating-point sessions the buffers are tied to the rails by the code and trim parameters,
* with vcc present, the macro operating and the integrator held in reset. vint is held by the bench
* there, and an open integrator left its summing node without a DC level, which stopped Newton at
* slow_cold. vcc_ok is read by nothing here, since the lines are already those of a present vcc.
xbuf_run run_v vddd vddd gnd sg13g2_buf_1
xbuf_int_rst int_rst_v vddd vddd gnd sg13g2_buf_1
xbuf_acq acq_v gnd vddd gnd sg13g2_buf_1
.if (code_lines == 1)
.if ((floor(code/16) > 6) == 1)
xbuf_m6 m6_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m6 m6_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 5) == 1)
xbuf_m5 m5_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m5 m5_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 4) == 1)
xbuf_m4 m4_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m4 m4_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 3) == 1)
xbuf_m3 m3_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m3 m3_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 2) == 1)
xbuf_m2 m2_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m2 m2_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 1) == 1)
xbuf_m1 m1_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m1 m1_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/16) > 0) == 1)
xbuf_m0 m0_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_m0 m0_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/8) - 2*floor(code/16)) == 1)
xbuf_l3 l3_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_l3 l3_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/4) - 2*floor(code/8)) == 1)
xbuf_l2 l2_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_l2 l2_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/2) - 2*floor(code/4)) == 1)
xbuf_l1 l1_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_l1 l1_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(code/1) - 2*floor(code/2)) == 1)
xbuf_l0 l0_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_l0 l0_v gnd vddd gnd sg13g2_buf_1
.endif
.endif
.if ((floor(trim/8) - 2*floor(trim/16)) == 1)
xbuf_t3 t3_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_t3 t3_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(trim/4) - 2*floor(trim/8)) == 1)
xbuf_t2 t2_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_t2 t2_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(trim/2) - 2*floor(trim/4)) == 1)
xbuf_t1 t1_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_t1 t1_v gnd vddd gnd sg13g2_buf_1
.endif
.if ((floor(trim/1) - 2*floor(trim/2)) == 1)
xbuf_t0 t0_v vddd vddd gnd sg13g2_buf_1
.else
xbuf_t0 t0_v gnd vddd gnd sg13g2_buf_1
.endif
* The lock detector is held in auto-zero, where its comparators have a DC level.
xbuf_az az_v vddd vddd gnd sg13g2_buf_1
xbuf_tap tap_v gnd vddd gnd sg13g2_buf_1
xbuf_ready ready vddd vddd gnd sg13g2_buf_1

.endif

* LEVEL SHIFTERS
xls_pdn run_v pdn pdn_b vddd vcc gnd level_shift
xls_rst int_rst_v rst rst_b vddd vcc gnd level_shift
xls_acq acq_v acq acqb vddd vcc gnd level_shift
.if (code_lines == 1)
xls_m6 m6_v m6 m6_b vddd vcc gnd level_shift
xls_m5 m5_v m5 m5_b vddd vcc gnd level_shift
xls_m4 m4_v m4 m4_b vddd vcc gnd level_shift
xls_m3 m3_v m3 m3_b vddd vcc gnd level_shift
xls_m2 m2_v m2 m2_b vddd vcc gnd level_shift
xls_m1 m1_v m1 m1_b vddd vcc gnd level_shift
xls_m0 m0_v m0 m0_b vddd vcc gnd level_shift
xls_l3 l3_v l3 l3_b vddd vcc gnd level_shift
xls_l2 l2_v l2 l2_b vddd vcc gnd level_shift
xls_l1 l1_v l1 l1_b vddd vcc gnd level_shift
xls_l0 l0_v l0 l0_b vddd vcc gnd level_shift
.endif
xls_t3 t3_v t3 t3_b vddd vcc gnd level_shift
xls_t2 t2_v t2 t2_b vddd vcc gnd level_shift
xls_t1 t1_v t1 t1_b vddd vcc gnd level_shift
xls_t0 t0_v t0 t0_b vddd vcc gnd level_shift
xls_az az_v az azb vddd vcc gnd level_shift
xls_tap tap_v tap tapb vddd vcc gnd level_shift

* WIRE LOADS, estimated
cwrun run_v gnd 5f
cwint_rst int_rst_v gnd 5f
cwacq acq_v gnd 5f
.if (code_lines == 1)
cwm6 m6_v gnd 5f
cwm5 m5_v gnd 5f
cwm4 m4_v gnd 5f
cwm3 m3_v gnd 5f
cwm2 m2_v gnd 5f
cwm1 m1_v gnd 5f
cwm0 m0_v gnd 5f
cwl3 l3_v gnd 5f
cwl2 l2_v gnd 5f
cwl1 l1_v gnd 5f
cwl0 l0_v gnd 5f
.endif
cwt3 t3_v gnd 5f
cwt2 t2_v gnd 5f
cwt1 t1_v gnd 5f
cwt0 t0_v gnd 5f
cwaz az_v gnd 5f
cwtap tap_v gnd 5f
cwready ready gnd 20f
cwvcc_ok vcc_ok gnd 5f
.ends csf_ctrl
