* Aitstep wake from power-down
.include ../ip/aitstep.sp
.include fixture.inc

* code bits, set by the control block
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 0
Vd4 d4_source 0 0
Vd5 d5_source 0 0

* comparator on vcmp
Ccmp vcmp 0 0.5p

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

* Start the vcore detector in its state with vcore present. Without this the
* operating point of the whole DAC failed every stepping method at ss_cold on
* mismatch seed 25.
.nodeset v(xdut.xcore.rst)=0 v(xdut.xcore.xdetect.sense)=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vcore_level = @vvcore[dc]
let edge = 0.5u
let stop = 6.5u
let rise = edge + 1n
save v(vout) v(vcmp) v(xdut.vtop)

* Start each run powered down at its code and raise en.
compose codes values 63 1
let index = 0
while index < length(codes)
  let code_index = codes[index]
  let bit_value = code_index
  let bit = 0
  while bit < 6
    let level = vcore_level * (bit_value - 2 * floor(bit_value / 2))
    alter vd$&bit dc = $&level
    let bit_value = floor(bit_value / 2)
    let bit = bit + 1
  end
  alter @ven[pwl] = [ 0 0 $&edge 0 $&rise $&vcore_level ]
  tran 2n $&stop 0 10n
  wrdata wake_en_$&code_index v(vout) v(vcmp) v(xdut.vtop)
  echo "wake en $&code_index $&edge $&stop wake_en_$&code_index"
  let index = index + 1
end
.endc

.end
