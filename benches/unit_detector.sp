* gatxo detector, comparator and ladder unit bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/detector.spice
.include ../spice/comparator.spice
.include ../spice/ladder.spice

.param vsupply=1.2
.temp 25
.options method=gear reltol=1e-4 num_threads=1

* crystal cycle and schedule
.param period={1/32768}
.param enable_on=0.5m
.param settle_cycles=150
.param ramp_start={enable_on+settle_cycles*period}
.param ramp_low={ramp_start+400*period}
.param ramp_high={ramp_low+400*period}
.param enable_off={ramp_high+20*period}
.param amplitude_start=0.345
.param amplitude_high=0.345
.param amplitude_low=0.305
.param enable_initial=0

* supplies, the bias generator has its own so that the block current is seen alone
Vdd vdd 0 {vsupply}
Vdd_bias vdd_bias 0 {vsupply}

* reference through the system impedance
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cw_vref vref 0 10f

* bias: 8 nA into four diodes, nbias from one unit
Iref iref_system 0 8n
Rref_system iref iref_system 100k
XD0 iref iref vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1 iref iref vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2 iref iref vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3 iref iref vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWp iref pbias 0 rhigh w=2u l=2u
Cw_pbias pbias 0 50f
XL0 nbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 nbias nbias 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_nbias nbias 0 20f

* crystal pin: sine through 10 kohm into the 13 pf load
Venvelope envelope 0 pwl(0 {amplitude_start} {ramp_start} {amplitude_start} {ramp_low} {amplitude_low}
+ {ramp_high} {amplitude_high} 1 {amplitude_high})
Vxin_dc xin_dc 0 dc 0.6 ac 1
Bxin xin_source xin_dc v = v(envelope)*sin(2*3.14159265358979*32768*time)
Rxin xin_source xin 10k
XCxin xin 0 cap_cmim w=93.1u l=93.1u
Vxin_meter xin xin_pin 0

* enable with real edges
Venable enable_source 0 pwl(0 {enable_initial} {enable_on} {enable_initial} {enable_on+100n} {vsupply}
+ {enable_off} {vsupply} {enable_off+100n} 0)
Renable enable_source det_en 1k
Cw_enable det_en 0 5f

* blocks
Xladder vref tap det_en vdd 0 gatxo_ladder
Xdetector xin_pin tap hold replica det_en pbias vdd 0 gatxo_detector
Xcomparator hold replica det det_en pbias nbias vdd 0 gatxo_comparator

* logic input and wire
Cdet det 0 10f

.control
set num_threads=1
let vsup = @vdd[dc]
let half = vsup/2
let period = 1/32768
let ton = 0.5e-3
let tramp = ton + 150*period
let tlow = tramp + 400*period
let thigh = tlow + 400*period
let toff = thigh + 20*period
let tstop = toff + 24*period

* gate capacitance and dc current on xin, disabled then enabled
op
let ixin_pa = 1e12*i(vxin_meter)
let idd_op_na = -1e9*i(vdd)
let iref_op_na = -1e9*i(vref_source)
echo "xin_dc_off_pa =" $&ixin_pa
echo "idd_op_off_na =" $&idd_op_na
echo "iref_op_off_na =" $&iref_op_na
ac lin 1 32768 32768
let cxin_ff = 1e15*imag(i(vxin_meter))/(2*pi*32768)
echo "xin_cap_off_ff =" $&cxin_ff
alterparam enable_initial = $&vsup
reset
op
let ixin_pa = 1e12*i(vxin_meter)
let idd_op_na = -1e9*i(vdd)
let iref_op_na = -1e9*i(vref_source)
echo "xin_dc_on_pa =" $&ixin_pa
echo "idd_op_on_na =" $&idd_op_na
echo "iref_op_on_na =" $&iref_op_na
ac lin 1 32768 32768
let cxin_ff = 1e15*imag(i(vxin_meter))/(2*pi*32768)
echo "xin_cap_on_ff =" $&cxin_ff
alterparam enable_initial = 0
reset

* settle, ramp down, ramp up, disable
save v(det) v(envelope) v(xin) v(hold) v(replica) v(tap) i(vdd) i(vref_source) i(vxin_meter)
tran 0.25u $&tstop 0 0.25u
let toff_a = 2*period
let toff_b = 16*period
let ton_a = tramp - 64*period
let tend_a = toff + 4*period
let tend_b = toff + 20*period
meas tran t_first when v(det)=half rise=1
meas tran trip_fall when v(det)=half fall=1 from=$&tramp
meas tran trip_fall_xin find v(envelope) at=trip_fall
meas tran trip_rise when v(det)=half rise=1 from=$&tlow
meas tran trip_rise_xin find v(envelope) at=trip_rise
meas tran det_edges_down when v(det)=half cross=last
meas tran idd_off avg i(vdd) from=$&toff_a to=$&toff_b
meas tran iref_off avg i(vref_source) from=$&toff_a to=$&toff_b
meas tran idd_on avg i(vdd) from=$&ton_a to=$&tramp
meas tran iref_on avg i(vref_source) from=$&ton_a to=$&tramp
meas tran ixin_on avg i(vxin_meter) from=$&ton_a to=$&tramp
meas tran hold_min min v(hold) from=$&ton_a to=$&tramp
meas tran hold_max max v(hold) from=$&ton_a to=$&tramp
meas tran replica_on avg v(replica) from=$&ton_a to=$&tramp
meas tran tap_on avg v(tap) from=$&ton_a to=$&tramp
meas tran idd_end avg i(vdd) from=$&tend_a to=$&tend_b
meas tran iref_end avg i(vref_source) from=$&tend_a to=$&tend_b
meas tran det_max_end max v(det) from=$&tend_a to=$&tstop
meas tran hold_end min v(hold) from=$&tend_a to=$&tstop
meas tran replica_end min v(replica) from=$&tend_a to=$&tstop
meas tran det_max_start max v(det) from=0 to=$&ton
meas tran hold_start min v(hold) from=0 to=$&ton
meas tran replica_start min v(replica) from=0 to=$&ton
let tr_a = trip_rise - period
meas tran xin_min_rise min v(xin) from=$&tr_a to=$&trip_rise
let tf_a = trip_fall - period
meas tran xin_min_fall min v(xin) from=$&tf_a to=$&trip_fall
let tr_low_a = trip_rise - 3*period
let tr_low_b = trip_rise - period
let tr_high_a = trip_rise + period
let tr_high_b = trip_rise + 3*period
meas tran replica_low avg v(replica) from=$&tr_low_a to=$&tr_low_b
meas tran replica_high avg v(replica) from=$&tr_high_a to=$&tr_high_b

* results of the ramp
let xin_rise_mv = 1000*(0.6 - xin_min_rise)
let xin_fall_mv = 1000*(0.6 - xin_min_fall)
let gate_rise_mv = 0.97*xin_rise_mv
let gate_fall_mv = 0.97*xin_fall_mv
let hysteresis_mv = xin_rise_mv - xin_fall_mv
let hysteresis_replica_mv = 1000*(replica_high - replica_low)
let settle_cycles = (t_first - ton)/period
let ripple_mv = 1000*(hold_max - hold_min)
let pulse_term_mv = 1000*((hold_min - (0.6 - trip_rise_xin)) - (replica_on - tap_on))
let on_na = -1e9*(idd_on + iref_on)
let on_vdd_na = -1e9*idd_on
let ladder_na = -1e9*iref_on
let off_na = -1e9*(idd_off + iref_off)
let end_na = -1e9*(idd_end + iref_end)
let xin_on_pa = 1e12*ixin_on
echo "trip_rise_xin_mv =" $&xin_rise_mv
echo "trip_fall_xin_mv =" $&xin_fall_mv
echo "trip_rise_gate_mv =" $&gate_rise_mv
echo "trip_fall_gate_mv =" $&gate_fall_mv
echo "hysteresis_xin_mv =" $&hysteresis_mv
echo "hysteresis_replica_mv =" $&hysteresis_replica_mv
echo "settle_cycles_at_345mv =" $&settle_cycles
echo "hold_ripple_mv =" $&ripple_mv
echo "current_on_na =" $&on_na
echo "current_on_vdd_na =" $&on_vdd_na
echo "current_on_ladder_na =" $&ladder_na
echo "current_off_start_na =" $&off_na
echo "current_off_end_na =" $&end_na
echo "xin_average_on_pa =" $&xin_on_pa
echo "det_max_disabled_v =" $&det_max_start $&det_max_end
echo "hold_min_disabled_v =" $&hold_start $&hold_end
echo "replica_min_disabled_v =" $&replica_start $&replica_end

* settling close to the trip, and no false trip just below it
* below is taken from the rising trip, because det starts low after enable
let above = trip_rise_xin + 0.003
let below = trip_rise_xin - 0.003
let tsettle = ton + 200*period
set above = "$&above"
set below = "$&below"
set tsettle = "$&tsettle"
set ton = "$&ton"
set period = "$&period"
set half = "$&half"
alterparam settle_cycles = 400
alterparam amplitude_start = $above
alterparam amplitude_high = $above
reset
save v(det)
tran 0.25u $tsettle 0 0.25u
meas tran t_settle when v(det)=$half rise=1
let settle_cycles = (t_settle - $ton)/$period
echo "settle_cycles_3mv_above =" $&settle_cycles
alterparam amplitude_start = $below
alterparam amplitude_high = $below
reset
save v(det)
tran 0.25u $tsettle 0 0.25u
meas tran det_max_below max v(det)
echo "det_max_3mv_below_v =" $&det_max_below
.endc
.end
