.subckt cal_fsm_cosim clk rst_n cal_req manual code_in4 code_in3 code_in2 code_in1 code_in0 decision
+ code4 code3 code2 code1 code0 half strobe hold done err vddd vss

* bridges at vddd levels
* XSPICE bridges default to 1 ns, so every delay is given. The input bridge has a single
* threshold, because a level between in_low and in_high is passed on as unknown and Icarus
* then counts a second clock edge on the way from x to 1.
.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=500p t_fall=500p
.model cal_fsm_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"] delay=100p

ainputs [%vd(clk vss) %vd(rst_n vss) %vd(cal_req vss) %vd(manual vss) %vd(code_in4 vss) %vd(code_in3 vss)
+ %vd(code_in2 vss) %vd(code_in1 vss) %vd(code_in0 vss) %vd(decision vss)]
+ [clk_d rst_n_d cal_req_d manual_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d decision_d] logic_in

* vector ports are filled highest bit first
afsm [clk_d rst_n_d cal_req_d manual_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d decision_d]
+ [code4_d code3_d code2_d code1_d code0_d half_d strobe_d hold_d done_d err_d] cal_fsm_model

aoutputs [code4_d code3_d code2_d code1_d code0_d half_d strobe_d hold_d done_d err_d]
+ [code4_a code3_a code2_a code1_a code0_a half_a strobe_a hold_a done_a err_a] logic_out

* kit buffers give the level shifters real edges
xbuf1 code4 code4_a vddd vss sg13g2_buf_1
xbuf2 code3 code3_a vddd vss sg13g2_buf_1
xbuf3 code2 code2_a vddd vss sg13g2_buf_1
xbuf4 code1 code1_a vddd vss sg13g2_buf_1
xbuf5 code0 code0_a vddd vss sg13g2_buf_1
xbuf6 half half_a vddd vss sg13g2_buf_1
xbuf7 strobe strobe_a vddd vss sg13g2_buf_1
xbuf8 hold hold_a vddd vss sg13g2_buf_1
xbuf9 done done_a vddd vss sg13g2_buf_1
xbuf10 err err_a vddd vss sg13g2_buf_1
.ends
