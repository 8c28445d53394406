GATXO small-signal negative resistance at full code
.include $ROOT/spice/gatxo.spice
.include $ROOT/benches/parts.spice

* supplies and references
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Xref vref 0 reference v={vref}
Xiref iref 0 isink i={iref}

* full code with the boost, detector enabled as at power-up
.param boost=1
Xc4 code4 0 level v={vdd}
Xc3 code3 0 level v={vdd}
Xc2 code2 0 level v={vdd}
Xc1 code1 0 level v={vdd}
Xc0 code0 0 level v={vdd}
Xen det_en 0 level v={vdd}
Xvalid valid 0 level v={(1-boost)*vdd}
Xdut vdd 0 xin xout vref iref clk_out det det_en code4 code3 code2 code1 code0 valid gatxo
Cclk clk_out 0 100f
Cdet det 0 5f

* crystal pins; the motional arm is replaced by the test current
Xpins xin xout 0 pins
C0 xin xout 1.5p
Itest xout xin dc 0 ac 1

* the drain servo holds the drain near 0.53 V at every corner; with a 0.5 um M1, Newton, gmin and
* source stepping failed from a zero start at tt and ss_1p08v_0c, and the transient fallback then
* measured a drain that was not at rest, so the drain and its filter start at their target
.nodeset v(xout)=0.53 v(xdut.xcore.filt)=0.53
* with the detector enabled gmin and source stepping meet a singular matrix on the rhigh lines and
* can fall back to a pseudo-transient point that is not at rest; smaller pivot thresholds avoid that,
* and a point still not at rest is solved again with other thresholds
.options num_threads=1 pivrel=1e-5 pivtol=1e-17
.control
op
let vdrain = v(xout)
let vgate = v(xdut.xcore.gate)
let vshift = v(xdut.xcore.lsout)
let vfilt = v(xdut.xcore.filt)
if abs(vgate - vshift) > 5m | abs(vdrain - 0.53) > 0.1 | abs(vfilt - vdrain) > 5m
  reset
  option pivrel=1e-3 pivtol=1e-15
  op
  let vdrain = v(xout)
  let vgate = v(xdut.xcore.gate)
  let vshift = v(xdut.xcore.lsout)
  let vfilt = v(xdut.xcore.filt)
end
print vdrain vgate vshift vfilt
* the bias and filter lines carry no dc, so a point with the gate away from lsout or the filter
* away from the drain is not at rest, and gmin stepping can also end on the dead state with the
* drain and the gate near vss
if abs(vgate - vshift) > 5m | abs(vdrain - 0.53) > 0.1 | abs(vfilt - vdrain) > 5m
  echo "error: the operating point with the boost is not at rest"
else
  ac lin 1 32768 32768
  let zx = v(xin) - v(xout)
  let rneg_kohm = -real(zx) / 1000
  print rneg_kohm
end

.endc
.end
