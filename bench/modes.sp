* Aitstep output enable and comparator-only mode: oe off and on at code 32,
* vcmp steps with the follower off
.include ../ip/aitstep.sp
.include fixture.inc

* code bits, set by the control block
Vd0 d0_source 0 0
Vd1 d1_source 0 0
Vd2 d2_source 0 0
Vd3 d3_source 0 0
Vd4 d4_source 0 0
Vd5 d5_source 0 0

* comparator on vcmp, removed for one run
Ccmp vcmp 0 0.5p

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vcore_level = @vvcore[dc]

* Set every time here, because a vector made after a tran belongs to that
* run's plot and is gone once the next tran starts.
let edge = 0.5u
let rise = edge + 1n
let oe_return = edge + 4u
let return_done = oe_return + 1n
let glitch_stop = oe_return + 4u
let turnoff_stop = edge + 2u
let up_done = edge + 1n
let down = edge + 2u
let down_done = down + 1n
let steps_stop = down + 2u
save v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.ib_out) v(xdut.xcore.en_q) v(xdut.xcore.en_qn)
+ v(xdut.xcore.oe_q) v(xdut.xcore.oe_qn) v(xdut.xcore.xout.tail) v(xdut.xcore.xout.tg)
+ v(xdut.xcore.xout.src) v(xdut.xcore.xout.x) v(xdut.xcore.xout.mirror) v(xdut.xcore.xout.inn_gate)
+ v(xdut.xcore.xout.on) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.rel_n) v(xdut.xcore.xout.on_n)
+ v(xdut.xcore.xout.gate_down) v(xdut.xcore.xout.rel) v(xdut.xcore.xout.zero)
+ v(xdut.xcore.xout.comp) v(xdut.xcore.xout.comp_mid) v(xdut.xcore.xout.cmp) v(xdut.xcore.xout.nd)
+ v(xdut.xcore.xout.both) v(xdut.xcore.xout.nor_mid) v(xdut.xcore.xout.down)
+ v(xdut.xcore.xout.comp_down) v(xdut.xcore.xout.push_bias) v(xdut.xcore.xout.push_mid)
+ v(xdut.xcore.xout.hold_bias) v(xdut.xcore.xout.hold_mid) v(xdut.xcore.xout.hold_gate)
+ v(xdut.xcore.xout.set) v(xdut.xcore.xout.cz_mid) v(xdut.xcore.xout.rel_nb) v(xdut.xcore.xout.nand_mid) v(xdut.xcore.xout.rel_f)

* oe off and on again at code 32, with the comparator and without
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $&vcore_level
alter @voe[pwl] = [ 0 $&vcore_level $&edge $&vcore_level $&rise 0 $&oe_return 0 $&return_done $&vcore_level ]
tran 2n $&glitch_stop 0 10n
wrdata glitch_cmp v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.ib_out) v(xdut.xcore.en_q) v(xdut.xcore.en_qn) v(xdut.xcore.oe_q) v(xdut.xcore.oe_qn) v(xdut.xcore.xout.tail) v(xdut.xcore.xout.tg) v(xdut.xcore.xout.src) v(xdut.xcore.xout.x) v(xdut.xcore.xout.mirror) v(xdut.xcore.xout.inn_gate) v(xdut.xcore.xout.on) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.rel_n) v(xdut.xcore.xout.on_n) v(xdut.xcore.xout.gate_down) v(xdut.xcore.xout.rel) v(xdut.xcore.xout.zero) v(xdut.xcore.xout.comp) v(xdut.xcore.xout.comp_mid) v(xdut.xcore.xout.cmp) v(xdut.xcore.xout.nd) v(xdut.xcore.xout.both) v(xdut.xcore.xout.nor_mid) v(xdut.xcore.xout.down) v(xdut.xcore.xout.comp_down) v(xdut.xcore.xout.push_bias) v(xdut.xcore.xout.push_mid) v(xdut.xcore.xout.hold_bias) v(xdut.xcore.xout.hold_mid) v(xdut.xcore.xout.hold_gate) v(xdut.xcore.xout.set) v(xdut.xcore.xout.cz_mid) v(xdut.xcore.xout.rel_nb) v(xdut.xcore.xout.nand_mid) v(xdut.xcore.xout.rel_f)
echo "kick mode_glitch oe_fall_cmp $&edge $&oe_return glitch_cmp"
echo "turnoff oe 32 $&edge $&turnoff_stop glitch_cmp"
echo "stress oe 0 $&glitch_stop glitch_cmp"
echo "kick mode_glitch oe_rise_cmp $&oe_return $&glitch_stop glitch_cmp"
alter ccmp = 0
tran 2n $&glitch_stop 0 10n
wrdata glitch_open v(vout) v(vcmp) v(xdut.vtop)
echo "kick mode_glitch oe_fall_open $&edge $&oe_return glitch_open"
echo "kick mode_glitch oe_rise_open $&oe_return $&glitch_stop glitch_open"
alter ccmp = 0.5p

* vcmp steps 0 to 63 and back into the comparator, follower off
alter @voe[pwl] = [ 0 0 1 0 ]
alter @vd0[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
alter @vd1[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
alter @vd2[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
alter @vd3[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
alter @vd4[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
alter @vd5[pwl] = [ 0 0 $&edge 0 $&up_done $&vcore_level $&down $&vcore_level $&down_done 0 ]
tran 2n $&steps_stop 0 5n
wrdata vcmp_steps v(vout) v(vcmp) v(xdut.vtop)
echo "settle vcmp_settle 0 63 $&edge $&down vcmp_steps"
echo "settle vcmp_settle 63 0 $&down $&steps_stop vcmp_steps"
.endc

.end
