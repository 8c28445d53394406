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

* drain filter, 10.2 mm of rhigh and 1 pF ahead of the followers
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

* level shift, two nmos followers copying the drain about 0.55 V lower
XF1 vdd filt ls1 vss sg13_lv_nmos w=0.15u l=40u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XS1a ls1 nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1b ls1 nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF2 vdd ls1 lsout vss sg13_lv_nmos w=0.3u l=8u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XS2a lsout nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2b lsout nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2c lsout nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down in phase with the gate, so the rb line's falling half is driven too
* a thirtieth of m1, so its class-c share stays near 4 nA at the settled code
XS2g lsout gate vss vss sg13_lv_nmos w=0.15u l=20u as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends gatxo_core
