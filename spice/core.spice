.subckt gatxo_core xin xout vref nbias vdd vss

* class-c core transistor
* narrow, so the class-c gate dc reaches 0 V only above 340 mV at the settled current at ff/70 C
XM1 xout gate vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate coupling, 20 pF keeps the bias-loop margin at low codes
* top plate on the gate, so the bottom plate's substrate capacitance loads xin instead
XCc1 gate xin cap_cmim w=81.6u l=81.6u
XCc2 gate xin cap_cmim w=81.6u l=81.6u

* gate bias line, 20.5 mm of rhigh (60 Mohm at tt) in 16 pieces for its distributed capacitance
* every piece is drawn as 16 stripes with 15 bends; l and b are the drawn stripe's, which give the
* kit model the same effective length as one straight piece (1280 um here, 640 um in the lines below)
* twice the xin line, so the drain filter below still leaves 50 deg of bias-loop margin
XRrb0 gate rb_1 vss rhigh w=0.5u l=79.365u b=15
XRrb1 rb_1 rb_2 vss rhigh w=0.5u l=79.365u b=15
XRrb2 rb_2 rb_3 vss rhigh w=0.5u l=79.365u b=15
XRrb3 rb_3 rb_4 vss rhigh w=0.5u l=79.365u b=15
XRrb4 rb_4 rb_5 vss rhigh w=0.5u l=79.365u b=15
XRrb5 rb_5 rb_6 vss rhigh w=0.5u l=79.365u b=15
XRrb6 rb_6 rb_7 vss rhigh w=0.5u l=79.365u b=15
XRrb7 rb_7 rb_8 vss rhigh w=0.5u l=79.365u b=15
XRrb8 rb_8 rb_9 vss rhigh w=0.5u l=79.365u b=15
XRrb9 rb_9 rb_10 vss rhigh w=0.5u l=79.365u b=15
XRrb10 rb_10 rb_11 vss rhigh w=0.5u l=79.365u b=15
XRrb11 rb_11 rb_12 vss rhigh w=0.5u l=79.365u b=15
XRrb12 rb_12 rb_13 vss rhigh w=0.5u l=79.365u b=15
XRrb13 rb_13 rb_14 vss rhigh w=0.5u l=79.365u b=15
XRrb14 rb_14 rb_15 vss rhigh w=0.5u l=79.365u b=15
XRrb15 rb_15 lsout vss rhigh w=0.5u l=79.365u b=15

* xin bias line from vref, same length so its end loss stays near 8 kohm
XRrx0 vref rx_1 vss rhigh w=0.5u l=39.365u b=15
XRrx1 rx_1 rx_2 vss rhigh w=0.5u l=39.365u b=15
XRrx2 rx_2 rx_3 vss rhigh w=0.5u l=39.365u b=15
XRrx3 rx_3 rx_4 vss rhigh w=0.5u l=39.365u b=15
XRrx4 rx_4 rx_5 vss rhigh w=0.5u l=39.365u b=15
XRrx5 rx_5 rx_6 vss rhigh w=0.5u l=39.365u b=15
XRrx6 rx_6 rx_7 vss rhigh w=0.5u l=39.365u b=15
XRrx7 rx_7 rx_8 vss rhigh w=0.5u l=39.365u b=15
XRrx8 rx_8 rx_9 vss rhigh w=0.5u l=39.365u b=15
XRrx9 rx_9 rx_10 vss rhigh w=0.5u l=39.365u b=15
XRrx10 rx_10 rx_11 vss rhigh w=0.5u l=39.365u b=15
XRrx11 rx_11 rx_12 vss rhigh w=0.5u l=39.365u b=15
XRrx12 rx_12 rx_13 vss rhigh w=0.5u l=39.365u b=15
XRrx13 rx_13 rx_14 vss rhigh w=0.5u l=39.365u b=15
XRrx14 rx_14 rx_15 vss rhigh w=0.5u l=39.365u b=15
XRrx15 rx_15 xin vss rhigh w=0.5u l=39.365u b=15

* drain filter, 10.2 mm of rhigh and 1 pF ahead of the follower and the servo
* the class-c gate dc sits near 0.1 V, so a full copy of the drain swing would clip at the follower
* sinks and pull the drain dc down by 0.07 V; only the bias loop's band passes (8 times down at 32 kHz)
XRf0 xout rf_1 vss rhigh w=0.5u l=39.365u b=15
XRf1 rf_1 rf_2 vss rhigh w=0.5u l=39.365u b=15
XRf2 rf_2 rf_3 vss rhigh w=0.5u l=39.365u b=15
XRf3 rf_3 rf_4 vss rhigh w=0.5u l=39.365u b=15
XRf4 rf_4 rf_5 vss rhigh w=0.5u l=39.365u b=15
XRf5 rf_5 rf_6 vss rhigh w=0.5u l=39.365u b=15
XRf6 rf_6 rf_7 vss rhigh w=0.5u l=39.365u b=15
XRf7 rf_7 rf_8 vss rhigh w=0.5u l=39.365u b=15
XRf8 rf_8 rf_9 vss rhigh w=0.5u l=39.365u b=15
XRf9 rf_9 rf_10 vss rhigh w=0.5u l=39.365u b=15
XRf10 rf_10 rf_11 vss rhigh w=0.5u l=39.365u b=15
XRf11 rf_11 rf_12 vss rhigh w=0.5u l=39.365u b=15
XRf12 rf_12 rf_13 vss rhigh w=0.5u l=39.365u b=15
XRf13 rf_13 rf_14 vss rhigh w=0.5u l=39.365u b=15
XRf14 rf_14 rf_15 vss rhigh w=0.5u l=39.365u b=15
XRf15 rf_15 filt vss rhigh w=0.5u l=39.365u b=15
XCf filt vss cap_cmim w=26u l=26u

* fast path, follower copy of the filtered drain coupled to lsout
* long and narrow, about 50 fF on filt
XF1 vdd filt copy vss sg13_lv_nmos w=0.15u l=40u as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
* one nbias unit, 2 nA
XS1 copy nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 5 pF, so the servo's zero gm/c_s stays near 200 Hz
XCs copy lsout cap_cmim w=57.7u l=57.7u

* drain servo, ota from filt against vref driving lsout
* tail a fifth of an nbias unit keeps gm below 7 nS at 0 C
XT tail nbias vss vss sg13_hv_nmos w=1u l=26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 5:1 pair, the drain settles n*ut*ln(5) (about 70 mV) below vref
XIP pa filt tail vss sg13_lv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XIN pb vref tail vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* thick-oxide mirrors, thin minimum-length ones leak as much as they carry at ff/70 C
* l=0.9 um sets the dc gain near 100, longer ones put the servo pole below 0.2 Hz
XPA pa pa vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO lsout pa vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB pb pb vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPC nc pb vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC nc nc vss vss sg13_hv_nmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO lsout nc vss vss sg13_hv_nmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slew boost, sink on lsout while the drain is low
* the tail alone cannot hold the gate against the xin ramp at power-up or lower the gate dc after a
* preload; xlow takes the excess of i2/4 (vref side) over i1 (filt side), about 50 mV below the
* target, and sits a few mV below vdd at rest
XXP xlow pa vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four times the mirror's length, i2/4 and 50 pA at rest
XXN xlow nc vss vss sg13_hv_nmos w=1u l=3.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XXD xlow xlow vdd vdd sg13_hv_pmos w=1u l=0.9u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gain 10, then 4 in xbs
XBM boost xlow vdd vdd sg13_hv_pmos w=10u l=0.9u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XBD boost boost vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dead zone of 0.13 nA, because xxd leaks about 1 pA at ff/70 C at rest, which the gain of 40
* would turn into a 70 pA sink and an 11 mV drain offset
XBK boost nbias vss vss sg13_hv_nmos w=0.3u l=26u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XBS lsout boost boost_limit vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* two nbias units bound the sink at 4 nA; unbounded, newton failed from a zero start
XBL1 boost_limit nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBL2 boost_limit nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gatxo_core
