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

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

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
+ v(xdut.xcore.pb0) v(xdut.xcore.pb1) v(xdut.xcore.pb2) v(xdut.xcore.pb3) v(xdut.xcore.pb4) v(xdut.xcore.pb5)
+ v(xdut.xcore.pbn0) v(xdut.xcore.pbn1) v(xdut.xcore.pbn2) v(xdut.xcore.pbn3) v(xdut.xcore.pbn4) v(xdut.xcore.pbn5)
tran 2n $&finish 0 5n

wrdata step.txt v(vout) v(xdut.vtop) v(vdd)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
+ v(xdut.xcore.bn0) v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3) v(xdut.xcore.bn4) v(xdut.xcore.bn5)
+ v(xdut.xcore.pb0) v(xdut.xcore.pb1) v(xdut.xcore.pb2) v(xdut.xcore.pb3) v(xdut.xcore.pb4) v(xdut.xcore.pb5)
+ v(xdut.xcore.pbn0) v(xdut.xcore.pbn1) v(xdut.xcore.pbn2) v(xdut.xcore.pbn3) v(xdut.xcore.pbn4) v(xdut.xcore.pbn5)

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
