* Aitstep code steps
.include ../ip/aitstep.sp
.include fixture.inc

* code bits, driven by the schedule in the control block
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 0
Vd4 d4_source 0 0
Vd5 d5_source 0 0

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 vref ibias vout aitstep

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* schedule: code 0 from the operating point, then each change and its code
compose change values 1u 4u 7u 10u 13u 16u 19u
compose after values 1 0 63 0 31 32 31
let finish = 22u
let vcore_level = @vvcore[dc]

* code bits as 1 ns edges at each change
let bit = 0
let weight = 1
while bit < 6
  set points = ( 0 0 )
  let previous = 0
  let index = 0
  while index < length(change)
    let level = vcore_level * (floor(after[index] / weight) - 2 * floor(after[index] / (2 * weight)))
    let begin = change[index]
    let done = change[index] + 1n
    set points = ( $points $&begin $&previous $&done $&level )
    let previous = level
    let index = index + 1
  end
  if bit = 0
    alter @vd0[pwl] = [ $points ]
  end
  if bit = 1
    alter @vd1[pwl] = [ $points ]
  end
  if bit = 2
    alter @vd2[pwl] = [ $points ]
  end
  if bit = 3
    alter @vd3[pwl] = [ $points ]
  end
  if bit = 4
    alter @vd4[pwl] = [ $points ]
  end
  if bit = 5
    alter @vd5[pwl] = [ $points ]
  end
  let bit = bit + 1
  let weight = 2 * weight
end

save v(vout) v(xdut.vtop) v(vdd)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
+ v(xdut.xcore.bn0) v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3) v(xdut.xcore.bn4) v(xdut.xcore.bn5)
tran 2n $&finish 0 5n

* Sibling switches of each tree level: side a is selected by bn, side b by
* b. Each side gives its NMOS gate and its PMOS gate, or vdd where the side
* has no PMOS, as at level 5.
let a_n0 = v(xdut.xcore.bn0)
let a_p0 = v(xdut.xcore.b0)
let b_n0 = v(xdut.xcore.b0)
let b_p0 = v(xdut.xcore.bn0)
let a_n1 = v(xdut.xcore.bn1)
let a_p1 = v(xdut.xcore.b1)
let b_n1 = v(xdut.xcore.b1)
let b_p1 = v(xdut.xcore.bn1)
let a_n2 = v(xdut.xcore.bn2)
let a_p2 = v(xdut.xcore.b2)
let b_n2 = v(xdut.xcore.b2)
let b_p2 = v(xdut.xcore.bn2)
let a_n3 = v(xdut.xcore.bn3)
let a_p3 = v(xdut.xcore.b3)
let b_n3 = v(xdut.xcore.b3)
let b_p3 = v(xdut.xcore.bn3)
let a_n4 = v(xdut.xcore.bn4)
let a_p4 = v(xdut.xcore.b4)
let b_n4 = v(xdut.xcore.b4)
let b_p4 = v(xdut.xcore.bn4)
let a_n5 = v(xdut.xcore.bn5)
let a_p5 = v(vdd)
let b_n5 = v(xdut.xcore.b5)
let b_p5 = v(xdut.xcore.bn5)
wrdata step.txt v(vout) v(xdut.vtop) v(vdd)
+ a_n0 a_p0 b_n0 b_p0 a_n1 a_p1 b_n1 b_p1 a_n2 a_p2 b_n2 b_p2
+ a_n3 a_p3 b_n3 b_p3 a_n4 a_p4 b_n4 b_p4 a_n5 a_p5 b_n5 b_p5

* schedule for the measurement script: time, from code, to code, end
let index = 0
let previous = 0
while index < length(change)
  let begin = change[index]
  let code = after[index]
  if index < length(change) - 1
    let stop = change[index + 1]
  else
    let stop = finish
  end
  echo "edge $&begin $&previous $&code $&stop"
  let previous = code
  let index = index + 1
end
.endc

.end
