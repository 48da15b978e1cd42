* Aitstep transfer, codes 0 to 63
.include ../ip/aitstep.sp

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* reference through 10 kOhm, bias current with its source resistance
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10meg

* code bits through 2 kOhm, set by the control loop
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 0
Vd4 d4_source 0 0
Vd5 d5_source 0 0
Rd0 d0_source d0 2k
Rd1 d1_source d1 2k
Rd2 d2_source d2 2k
Rd3 d3_source d3 2k
Rd4 d4_source d4 2k
Rd5 d5_source d5 2k

* pin load
Cload vout 0 10p
Rload vout 0 100k

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 vref ibias vout aitstep

.control
set numdgt=10
option klu

* Take vcore from a first solution, then solve each code after altering
* the bit sources. Destroy each plot, so that a failed point cannot reuse
* the last result.
let code_index = 0
let vcore_level = 0
op
let vcore_level = op1.v(vcore)
destroy all

while code_index < 64
  let bit_value = code_index
  let bit = 0
  while bit < 6
    let level = vcore_level * (bit_value - 2 * floor(bit_value / 2))
    alter vd$&bit dc = $&level
    let bit_value = floor(bit_value / 2)
    let bit = bit + 1
  end
  op
  let level_vout = v(vout)
  let level_vdd = v(vdd)
  let level_b0 = v(xdut.xcore.b0)
  let level_b1 = v(xdut.xcore.b1)
  let level_b2 = v(xdut.xcore.b2)
  let level_b3 = v(xdut.xcore.b3)
  let level_b4 = v(xdut.xcore.b4)
  let level_b5 = v(xdut.xcore.b5)
  let level_bn0 = v(xdut.xcore.bn0)
  let level_bn1 = v(xdut.xcore.bn1)
  let level_bn2 = v(xdut.xcore.bn2)
  let level_bn3 = v(xdut.xcore.bn3)
  let level_bn4 = v(xdut.xcore.bn4)
  let level_bn5 = v(xdut.xcore.bn5)
  echo "level $&code_index $&level_vout"
  echo "bits $&code_index $&level_vdd $&level_b0 $&level_b1 $&level_b2 $&level_b3 $&level_b4 $&level_b5 $&level_bn0 $&level_bn1 $&level_bn2 $&level_bn3 $&level_bn4 $&level_bn5"
  destroy all
  let code_index = code_index + 1
end
.endc

.end
