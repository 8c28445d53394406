.subckt gatxo_dac xout iref pbias nbias code4 code3 code2 code1 code0 vdd vss valid

* iref diode, four 2 nA units, gate and drain on the iref pin
XD0 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pbias is the diode gate seen through a short wire
XWp iref pbias vss rhigh w=2u l=2u

* pbias reservoir, 10 pF, top plate on pbias
* the drain couples through the units' overlap into pbias and moves every unit's current with it,
* which without the reservoir cost 80 kohm of full-code rneg with the boost at ff
XCres pbias vdd cap_cmim w=81.6u l=81.6u

* nmos bias leg, one 2 nA unit into the nbias diode
* nbias units are thick-oxide, because an lv nmos of this size conducts its own 2 nA at zero gate
* voltage at ff/70 C and leaves every nbias mirror set by its drain voltage
XL0 nbias pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 nbias nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 10 nA units, five diode fingers wide, 20 um2 for about 3% current mismatch
XU0_0 xout g0 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU1_0 xout g1 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU1_1 xout g1 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2_0 xout g2 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2_1 xout g2 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2_2 xout g2 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU2_3 xout g2 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_0 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_1 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_2 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_3 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_4 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_5 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_6 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU3_7 xout g3 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_0 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_1 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_2 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_3 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_4 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_5 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_6 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_7 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_8 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_9 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_10 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_11 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_12 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_13 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_14 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XU4_15 xout g4 vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up boost, 48 units on while valid is low
* about 410 nA at tt, which with the 0.5 um m1 gives full code at least 430 kohm at the corners
XUB_0 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_1 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_2 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_3 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_4 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_5 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_6 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_7 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_8 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_9 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_10 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_11 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_12 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_13 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_14 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_15 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_16 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_17 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_18 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_19 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_20 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_21 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_22 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_23 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_24 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_25 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_26 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_27 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_28 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_29 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_30 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_31 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_32 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_33 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_34 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_35 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_36 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_37 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_38 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_39 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_40 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_41 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_42 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_43 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_44 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_45 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_46 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XUB_47 xout gb vdd vdd sg13_lv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* gate switches: on ties the group gate to pbias, off pulls it to vdd
* thick-oxide switches, because thin-oxide ones load pbias at ff/70 C through their channel when
* short and through their gate when long, by a different amount at each code
XI0a b0n code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI0b b0n code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI0c b0 b0n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI0d b0 b0n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSon0 g0 b0n pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSof0 g0 b0 vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1a b1n code1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI1b b1n code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI1c b1 b1n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI1d b1 b1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSon1 g1 b1n pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSof1 g1 b1 vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2a b2n code2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI2b b2n code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI2c b2 b2n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI2d b2 b2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSon2 g2 b2n pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSof2 g2 b2 vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3a b3n code3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI3b b3n code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI3c b3 b3n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI3d b3 b3n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSon3 g3 b3n pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSof3 g3 b3 vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4a b4n code4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI4b b4n code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI4c b4 b4n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XI4d b4 b4n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSon4 g4 b4n pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSof4 g4 b4 vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* boost gate reservoir, 10 pF to vdd
* the weak on switch leaves gb high-ohmic at 32 kHz, so the drain moved it by 4% through the units' overlap,
* which cost about 90 kohm of full-code rneg with the boost at ss
XCgb gb vdd cap_cmim w=81.6u l=81.6u

* boost switches, on while valid is low
XIBa bbn valid vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIBb bbn valid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIBc bb bbn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XIBd bb bbn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XSonB gb bb pbias vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSofB gb bbn vdd vdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends gatxo_dac
