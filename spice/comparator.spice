.subckt gatxo_comparator hold replica det det_en pbias nbias vdd vss

* input pair with mirror load, first is high while hold is above replica
XMT tail_switch nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTE tail det_en tail_switch vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMA mirror hold tail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB first replica tail vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLA mirror mirror vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLB first mirror vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage held high while disabled
* high is the low-amplitude reading, so the comparator wakes up with det low and cannot pulse at enable
* thick-oxide, as is the tail switch, because a thin-oxide one leaks a quarter of the 2 nA tail
* into first at ff/70 C, which held det low 13 mV above the trip
XMFP first det_en vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* second stage, the sink needs no switch because the stage is off while first is high
XMS second first vdd vdd sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMK second nbias vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
XMBN buffer second vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMBP buffer second vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMON det buffer vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMOP det buffer vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* hysteresis
* 1 nA is added to the replica while det is high, which lifts it by 5.6 to 6.9 mV over the corners,
* about two and a half times the hold ripple. More would end the search lower, nearer the 250 mV floor.
* two units in series, as the hold charge, so the step follows the ripple over the corners
XMH1 hysteresis_stack pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMH2 hysteresis_source pbias hysteresis_stack vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* thick-oxide switch on the replica, on while buffer is low, minimum size for 1 nA
XMHE replica buffer hysteresis_source hysteresis_source sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* estimated wire loads
Cw_first first vss 2f
Cw_second second vss 2f
Cw_buffer buffer vss 2f
Cw_hysteresis_source hysteresis_source vss 2f
Cw_hysteresis_stack hysteresis_stack vss 2f
Cw_tail tail vss 2f
Cw_tail_switch tail_switch vss 2f
Cw_mirror mirror vss 2f
.ends gatxo_comparator
