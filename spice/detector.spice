.subckt gatxo_detector xin tap hold replica det_en pbias vdd vss

* enable inverter for the switches
* every switch and preset on hold and replica is thick-oxide, because the thin-oxide ones tunnelled
* about 0.2 nA from det_en into each node at ff/70 C, a fifth of the hold charge
* a thick-oxide nmos does not turn on with its source near 0.7 V at ss, so the switches are pmos
* driven from enable_b, with their wells on their sources
XMEN enable_b det_en vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMEP enable_b det_en vdd vdd sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* hold charge, two units in series for 1 nA
XMP1 hold_stack pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 hold_source pbias hold_stack vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum switch, it carries the 1 nA only
XMS1 hold enable_b hold_source hold_source sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* negative peak follower
* the switch sits in the source, so the disabled follower floats near xin and its gate leaks nothing into the crystal
* 2 um wide for about 1 mV of drop at the 8.5 nA peak of the follower pulse at ss
XMP3 vss xin hold_follower vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 hold_follower enable_b hold hold sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold capacitor, 9.6 pF
XC1 hold vss cap_cmim w=40u l=40u
XC2 hold vss cap_cmim w=40u l=40u
XC3 hold vss cap_cmim w=40u l=40u
XC4 hold vss cap_cmim w=40u l=40u

* preset high while disabled, long for under 1 pA of leakage at ff/70 C
XMP4 hold det_en vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* replica charge, 4 nA
* four times the hold current cancels most of the follower pulse term and its temperature drift
XMP5 replica_source pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP6 replica_source pbias vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 replica enable_b replica_source replica_source sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* replica follower on the tap, its switch the same as the hold's
XMP7 vss tap replica_follower vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS4 replica_follower enable_b replica replica sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica filter
* the replica settles far faster than the hold, so det stays low while both come down from the preset
XC5 replica vss cap_cmim w=10u l=10u

* replica preset
XMP8 replica det_en vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* estimated wire loads
Cw_hold hold vss 5f
Cw_replica replica vss 5f
Cw_enable enable_b vss 5f
Cw_hold_source hold_source vss 2f
Cw_replica_source replica_source vss 2f
Cw_hold_follower hold_follower vss 2f
Cw_replica_follower replica_follower vss 2f
Cw_hold_stack hold_stack vss 2f
.ends gatxo_detector
