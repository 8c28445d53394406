.subckt gatxo_dac xout iref pbias nbias code4 code3 code2 code1 code0 vdd vss

* iref diode, four 2 nA units, gate and drain on the iref pin
XD0 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 iref iref vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pbias is the diode gate seen through a short wire
XWp iref pbias vss rhigh w=2u l=2u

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
.ends gatxo_dac
