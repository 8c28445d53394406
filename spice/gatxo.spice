.subckt gatxo vdd vss xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid

* oscillator
Xcore xin xout vref nbias vdd vss gatxo_core
Xdac xout iref pbias nbias code4 code3 code2 code1 code0 vdd vss valid gatxo_dac

* amplitude detection, off after calibration
Xladder vref tap det_en vdd vss gatxo_ladder
Xdetector xin tap hold replica det_en pbias vdd vss gatxo_detector
Xcomparator hold replica det det_en pbias nbias vdd vss gatxo_comparator

* clock output
Xsquarer xin vref clk_out pbias nbias vdd vss gatxo_squarer

* estimated wire loads
Cw_pbias pbias vss 30f
Cw_nbias nbias vss 20f
Cw_tap tap vss 10f
Cw_det det vss 5f
Cw_det_en det_en vss 20f
.ends gatxo

.subckt gatxo_chip vdd vss xin xout vref iref por_n clk_out det det_en clk_valid cal_done code4 code3 code2 code1 code0
+ vdd_logic code_in4 code_in3 code_in2 code_in1 code_in0 valid_in done_in logic_rst_n

* analog blocks, and the latches and header that hold the result once the logic is off
Xanalog vdd vss xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 clk_valid gatxo
Xhold vdd vss vdd_logic por_n code_in4 code_in3 code_in2 code_in1 code_in0 valid_in done_in
+ code4 code3 code2 code1 code0 clk_valid cal_done det_en logic_rst_n gatxo_hold

* estimated wire loads
Cw_code4 code4 vss 10f
Cw_code3 code3 vss 10f
Cw_code2 code2 vss 10f
Cw_code1 code1 vss 10f
Cw_code0 code0 vss 10f
Cw_clk_valid clk_valid vss 10f
Cw_cal_done cal_done vss 10f
.ends gatxo_chip
