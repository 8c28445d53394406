.subckt gatxo_hold vdd vss vdd_logic por_n code_in4 code_in3 code_in2 code_in1 code_in0 valid_in done_in
+ code4 code3 code2 code1 code0 clk_valid cal_done det_en logic_rst_n

* logic supply header
* A clock edge of the logic takes about 1 pC, mostly from the decoupling capacitor and the logic's own
* supply capacitance, so vdd_logic dips by 0.1 to 0.2 V. The header (7 kOhm when on) refills it within
* a few tenths of a microsecond at about 1 uA. Its 0.5 um channel keeps the off current at a few pA at tt.
XHeader vdd_logic done vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCdecouple vdd_logic vss cap_cmim w=51.6u l=51.6u

* Every latch and gate uses 0.15 um wide devices, nmos at minimum length and pmos at 0.5 um, which
* leak least in this kit. A longer nmos leaks more, not less.

* done latch, set by done_in, cleared by por_n
XNdone_reset done_low por_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdone_set done_n done_in done_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdone_keep done_n done done_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdone_reset done_n por_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdone_set done_high done_in vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdone_keep done_n done done_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdone done done_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdone done done_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch enable and detector enable
XNopen open done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPopen open done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* detector enable, low while done or por_n
* the hold node then stays preset through reset, so it cannot read as a large amplitude at power-up
XNpor por por_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPpor por por_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdet_en_done det_en done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdet_en_por det_en por vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdet_en_por det_en_stack por vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdet_en_done det_en done det_en_stack vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* logic reset, low while por_n is low or the logic supply is below about half of vdd
* A por_n pulse shorter than the logic supply's rise after done would otherwise release the
* logic before its flops have power. The sense inverter's stacked nmos leaks a third as much as one
* device once vdd_logic has collapsed, and with a minimum pmos it switches at 50 to 52 % of vdd.
XNsense_top logic_down vdd_logic sense_stack vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNsense_bottom sense_stack vdd_logic vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsense logic_down vdd_logic vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNrst_por logic_rst_n por vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNrst_down logic_rst_n logic_down vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPrst_por rst_stack por vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPrst_down logic_rst_n logic_down rst_stack vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* valid latch, cleared by por_n
XNvalid_reset valid_low por_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNvalid_open valid_data_low open valid_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNvalid_data valid_n valid_in valid_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNvalid_hold valid_keep_low done valid_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNvalid_keep valid_n valid valid_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid_reset valid_n por_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid_open valid_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid_data valid_n valid_in valid_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid_hold valid_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid_keep valid_n valid valid_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNvalid valid valid_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPvalid valid valid_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code latch 4
XNcode4_open code4_data_low open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode4_data code4_n code_in4 code4_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode4_hold code4_keep_low done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode4_keep code4_n code4 code4_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode4_open code4_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode4_data code4_n code_in4 code4_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode4_hold code4_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode4_keep code4_n code4 code4_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode4 code4 code4_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode4 code4 code4_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code latch 3
XNcode3_open code3_data_low open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode3_data code3_n code_in3 code3_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode3_hold code3_keep_low done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode3_keep code3_n code3 code3_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode3_open code3_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode3_data code3_n code_in3 code3_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode3_hold code3_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode3_keep code3_n code3 code3_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode3 code3 code3_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode3 code3 code3_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code latch 2
XNcode2_open code2_data_low open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode2_data code2_n code_in2 code2_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode2_hold code2_keep_low done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode2_keep code2_n code2 code2_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode2_open code2_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode2_data code2_n code_in2 code2_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode2_hold code2_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode2_keep code2_n code2 code2_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode2 code2 code2_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode2 code2 code2_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code latch 1
XNcode1_open code1_data_low open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode1_data code1_n code_in1 code1_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode1_hold code1_keep_low done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode1_keep code1_n code1 code1_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode1_open code1_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode1_data code1_n code_in1 code1_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode1_hold code1_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode1_keep code1_n code1 code1_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode1 code1 code1_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode1 code1 code1_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* code latch 0
XNcode0_open code0_data_low open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode0_data code0_n code_in0 code0_data_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode0_hold code0_keep_low done vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode0_keep code0_n code0 code0_keep_low vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode0_open code0_data_high done vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode0_data code0_n code_in0 code0_data_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode0_hold code0_keep_high open vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode0_keep code0_n code0 code0_keep_high vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcode0 code0 code0_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcode0 code0 code0_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffers
XNclk_valid clk_valid valid_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPclk_valid clk_valid valid_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNcal_done cal_done done_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPcal_done cal_done done_n vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* estimated wire loads
Cw_vdd_logic vdd_logic vss 100f
Cw_done done vss 20f
Cw_open open vss 15f
Cw_det_en det_en vss 5f
Cw_por por vss 1f
Cw_logic_down logic_down vss 1f
Cw_logic_rst_n logic_rst_n vss 5f
* each latch's inner nodes, 2 fF as on the comparator's
Cw_done_n done_n vss 2f
Cw_done_low done_low vss 2f
Cw_done_high done_high vss 2f
Cw_valid_n valid_n vss 2f
Cw_valid_low valid_low vss 2f
Cw_valid_data_low valid_data_low vss 2f
Cw_valid_data_high valid_data_high vss 2f
Cw_valid_keep_low valid_keep_low vss 2f
Cw_valid_keep_high valid_keep_high vss 2f
Cw_valid valid vss 2f
Cw_code4_n code4_n vss 2f
Cw_code4_data_low code4_data_low vss 2f
Cw_code4_data_high code4_data_high vss 2f
Cw_code4_keep_low code4_keep_low vss 2f
Cw_code4_keep_high code4_keep_high vss 2f
Cw_code3_n code3_n vss 2f
Cw_code3_data_low code3_data_low vss 2f
Cw_code3_data_high code3_data_high vss 2f
Cw_code3_keep_low code3_keep_low vss 2f
Cw_code3_keep_high code3_keep_high vss 2f
Cw_code2_n code2_n vss 2f
Cw_code2_data_low code2_data_low vss 2f
Cw_code2_data_high code2_data_high vss 2f
Cw_code2_keep_low code2_keep_low vss 2f
Cw_code2_keep_high code2_keep_high vss 2f
Cw_code1_n code1_n vss 2f
Cw_code1_data_low code1_data_low vss 2f
Cw_code1_data_high code1_data_high vss 2f
Cw_code1_keep_low code1_keep_low vss 2f
Cw_code1_keep_high code1_keep_high vss 2f
Cw_code0_n code0_n vss 2f
Cw_code0_data_low code0_data_low vss 2f
Cw_code0_data_high code0_data_high vss 2f
Cw_code0_keep_low code0_keep_low vss 2f
Cw_code0_keep_high code0_keep_high vss 2f
.ends gatxo_hold
