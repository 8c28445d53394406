GATXO squarer on a sine at three amplitudes and on a slow sine for its trip points
.include $ROOT/benches/parts.spice

.param amplitude=0.3
.param frequency=32768
* gear integration, because trapezoidal steps of period/400 ring from step to step on the
* fast inverter nodes, which stalled the step at an output edge at ss_1p08v_70c and put the
* current 3 % high; at reltol=1e-4 the current is within 0.2 % of a run at period/4000
.options method=gear reltol=1e-4 trtol=1 num_threads=1

* bench supply through its wiring and decoupling, the bias diodes on their own
Vsupply supply_source 0 {vdd}
Rsupply supply_source vdd 10
Csupply vdd 0 1n
Vbias_supply vdd_bias 0 {vdd}

* crystal pin, sine through 10 kohm into 13 pF
Vxin xin_source 0 sin({vref} {amplitude} {frequency})
Rxin xin_source xin 10k
XCx1 xin 0 cap_cmim w=46.5u l=46.5u
XCx2 xin 0 cap_cmim w=46.5u l=46.5u
XCx3 xin 0 cap_cmim w=46.5u l=46.5u
XCx4 xin 0 cap_cmim w=46.5u l=46.5u

* reference through 10 kohm
Vref vref_source 0 {vref}
Rref vref_source vref 10k
Cref vref 0 2f

* pbias from the system's sink into four diodes
Xiref pbias 0 isink i={iref}
XMD1 pbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2 pbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD3 pbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD4 pbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nbias leg
XMB1 nbias pbias vdd_bias vdd_bias sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 nbias nbias 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XDUT xin vref clk_out pbias nbias vdd 0 gatxo_squarer

* clock tree load
Cload clk_out 0 100f

.control
set num_threads=1
save v(xin) v(vref) v(clk_out) v(xdut.compare) v(supply_source) v(vref_source) i(Vsupply)
let period = 1/32768
let settle = 5*period
let cycles = 12
let tstop = (5 + cycles + 0.8)*period
let tmax = period/400

* duty, current and vref disturbance at each amplitude
foreach level 100 300 420
  let amplitude = $level / 1000
  alterparam amplitude=$&amplitude
  reset
  tran 10n $&tstop 0 $&tmax
  let vhalf = 0.5*v(supply_source)[0]
  meas tran first_rise when v(clk_out)=$&vhalf rise=1 td=$&settle
  let duty_min = 100
  let duty_max = 0
  let duty_sum = 0
  let k = 0
  let rise_now = first_rise
  while k < cycles
    meas tran fall_now when v(clk_out)=$&vhalf fall=1 td=$&rise_now
    meas tran rise_next when v(clk_out)=$&vhalf rise=1 td=$&fall_now
    let duty = 100*(fall_now - rise_now)/(rise_next - rise_now)
    let duty_sum = duty_sum + duty
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    let rise_now = rise_next
    let k = k + 1
  end
  let duty_pct = duty_sum/cycles
  let period_us = 1e6*(rise_now - first_rise)/cycles
  let window_start = first_rise + period/4
  let window_stop = window_start + cycles*period
  meas tran idd avg i(Vsupply) from=$&window_start to=$&window_stop
  meas tran vref_high max v(vref) from=$&first_rise to=$&rise_now
  meas tran vref_low min v(vref) from=$&first_rise to=$&rise_now
  meas tran xin_high max v(xin) from=$&first_rise to=$&rise_now
  meas tran xin_low min v(xin) from=$&first_rise to=$&rise_now
  let amplitude_mv = 500*(xin_high - xin_low)
  let idd_na = -1e9*idd
  let vref_pp_mv = 1e3*(vref_high - vref_low)
  echo "amplitude_mv_$level = $&amplitude_mv"
  echo "duty_pct_$level = $&duty_pct"
  echo "duty_min_pct_$level = $&duty_min"
  echo "duty_max_pct_$level = $&duty_max"
  echo "period_us_$level = $&period_us"
  echo "idd_na_$level = $&idd_na"
  echo "vref_pp_mv_$level = $&vref_pp_mv"
end

* trip points with a slow 30 mV sine
alterparam amplitude=0.03
alterparam frequency=100
reset
option method=gear reltol=1e-4
tran 1u 25m 0 1u
let vhalf = 0.5*v(supply_source)[0]
meas tran trip_rise find v(xin) when v(xdut.compare)=$&vhalf rise=2
meas tran trip_fall find v(xin) when v(xdut.compare)=$&vhalf fall=2
let trip_rise_mv = 1e3*(trip_rise - v(vref_source)[0])
let trip_fall_mv = 1e3*(trip_fall - v(vref_source)[0])
let hysteresis_mv = trip_rise_mv - trip_fall_mv
print trip_rise_mv trip_fall_mv hysteresis_mv
.endc

.end
