* bench parts outside the IP: crystal, load capacitors, pads, references

* crystal, series resonance at 32.768 kHz
.subckt xtal xin xout
Rm xout m1 50k
Lm m1 m2 9436.27
Cm m2 xin 2.5f
C0 xin xout 1.5p
.ends xtal

* crystal with a charge kick on its motional capacitor, which sets the
* motional energy at the start of a run without disturbing the operating point
* the kick moves its charge from xout round the motional branch to xin, as the motional current
* does; drawn from xin, it left that charge on xin's load once the oscillation settled about its
* mean, which moved xin's dc by about 0.3 V and xout's by as much the other way for 100 cycles
* a kick at the first time point stalled the step at ff, so it waits 1 us and ramps over 100 ns
* a second kick of vcm2 at tsecond, a whole number of cycles after the first, lands on the
* same phase of the motional charge and so changes the amplitude by vcm2
.subckt xtal_kick xin xout params: vcm=0 tkick=1u tfirst=1u vcm2=0 tsecond=1
Rm xout m1 50k
Lm m1 m2 9436.27
Cm m2 xin 2.5f
Ikick xout m2 pwl(0 0 {tfirst} 0 {tfirst+0.1u} {2.5f*vcm/tkick} {tfirst+tkick} {2.5f*vcm/tkick}
+ {tfirst+tkick+0.1u} 0)
Isecond xout m2 pwl(0 0 {tsecond} 0 {tsecond+0.1u} {2.5f*vcm2/tkick} {tsecond+tkick} {2.5f*vcm2/tkick}
+ {tsecond+tkick+0.1u} 0)
C0 xin xout 1.5p
.ends xtal_kick

* 12 pF cap_cmim load and 1 pF pad on each pin
.subckt pins xin xout vss
XCl1 xin vss cap_cmim w=89.4u l=89.4u
XCl2 xout vss cap_cmim w=89.4u l=89.4u
Cpad1 xin vss 1p
Cpad2 xout vss 1p
.ends pins

* system supply through its wiring resistance, with the domain's decoupling
* a 2 pF decap left a 20 ps pole that stalled the time step at every squarer edge
.subckt supply vdd vss params: v=1.2
Vs src vss {v}
Rs src vdd 10
Cd vdd vss 1n
.ends supply

* the same supply ramped up from 0 V
.subckt supply_ramp vdd vss params: v=1.2 tr=100u
Vs src vss pwl(0 0 {tr} {v})
Rs src vdd 10
Cd vdd vss 1n
.ends supply_ramp

* system reference, 0.6 V through 20 kohm
.subckt reference vref vss params: v=0.6
Vs src vss {v}
Rs src vref 20k
Cd vref vss 1p
.ends reference

* bias current sink of the system, a cascoded source with 10 Gohm output resistance
.subckt isink iref vss params: i=8n
Is iref vss {i}
Rs iref vss 10g
Cd iref vss 0.5p
.ends isink

* static logic level through a 1 kohm output resistance
.subckt level out vss params: v=0
Vs src vss {v}
Rs src out 1k
Cd out vss 2f
.ends level

* logic level through the same 1 kohm that moves to v1 at t1 and to v2 at t2, each in tr,
* as the result latches drive code and valid at a step of the search
.subckt level_steps out vss params: v0=0 v1=0 v2=0 t1=1 t2=2 tr=5n
Vs src vss pwl(0 {v0} {t1} {v0} {t1+tr} {v1} {t2} {v1} {t2+tr} {v2})
Rs src out 1k
Cd out vss 2f
.ends level_steps
