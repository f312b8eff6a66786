.include analog.spice
.include cal_fsm_cosim.spice

.subckt vilcor in tone outp outn clk rst_n cal_req manual code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 done err vdd vddd vss
xanalog in tone outp outn code4 code3 code2 code1 code0 half strobe hold decision vdd vddd vss analog
xlogic clk rst_n cal_req manual code_in4 code_in3 code_in2 code_in1 code_in0 decision
+ code4 code3 code2 code1 code0 half strobe hold done err vddd vss cal_fsm_cosim
.ends
