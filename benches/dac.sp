GATXO DAC current at every code, drain held at its operating level
.include $ROOT/benches/parts.spice

Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 10
Cdd vdd 0 1n
Xiref iref 0 isink i={iref}
.param b4=1 b3=1 b2=1 b1=1 b0=1
Xc4 code4 0 level v={b4*vdd}
Xc3 code3 0 level v={b3*vdd}
Xc2 code2 0 level v={b2*vdd}
Xc1 code1 0 level v={b1*vdd}
Xc0 code0 0 level v={b0*vdd}
.param boost=0
Xvalid valid 0 level v={(1-boost)*vdd}
Xdac xout iref pbias nbias code4 code3 code2 code1 code0 vdd 0 valid gatxo_dac

* the core's drain at its operating level and the nbias load of the core's followers
Vdrain xout 0 0.55
Xn1 nb1 nbias 0 0 sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Rn1 vdd nb1 1meg

.options num_threads=1
.control
let idac = vector(32)
let boosted = vector(2)
let k = 31
while k >= 0
  let bit4 = floor(k / 16)
  let bit3 = floor(k / 8) - 2 * floor(k / 16)
  let bit2 = floor(k / 4) - 2 * floor(k / 8)
  let bit1 = floor(k / 2) - 2 * floor(k / 4)
  let bit0 = k - 2 * floor(k / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let idac[k] = i(vdrain)
  let k = k - 1
end
let least = idac[31] - idac[30]
let k = 30
while k >= 1
  if idac[k] - idac[k - 1] < least
    let least = idac[k] - idac[k - 1]
  end
  let k = k - 1
end
let full_code_na = idac[31] * 1e9
let lsb_na = (idac[31] - idac[0]) / 31 * 1e9
let min_step_na = least * 1e9
print full_code_na lsb_na min_step_na

* boost group on top of full code, and of code 0 for its own current
alterparam boost = 1
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
op
let boosted[1] = i(vdrain)
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
reset
op
let boosted[0] = i(vdrain)
let boost_full_na = boosted[1] * 1e9
let boost_na = (boosted[0] - idac[0]) * 1e9
let boost_units = boost_na * 31 / ((idac[31] - idac[0]) * 1e9)
print boost_full_na boost_na boost_units
.endc
.end
