* Aitstep wake from power-down and from high impedance, off pulses and turn-off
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

* One run a control and a code. It starts from the operating point with that
* control at 0, so the first wake follows a long off. The control then falls for
* 50 ns and for 300 ns, and each wake after it is measured as well. It falls
* for good at the end, and vout is held to the pin load's decay for 2 us.
* Every node of the output follower is saved, so that the largest voltage
* across its devices is taken over every change of the run.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vcore_level = @vvcore[dc]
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

compose codes values 63 1 0
let control_index = 0
while control_index < 2
  * en wakes the whole DAC from power-down, oe the follower alone
  if control_index = 0
    alter @voe[pwl] = [ 0 $&vcore_level 1 $&vcore_level ]
  else
    alter @ven[pwl] = [ 0 $&vcore_level 1 $&vcore_level ]
  end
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

    * Set every time here, because a vector made after a tran belongs to that
    * run's plot and is gone once the next tran starts.
    let edge = 0.5u
    let off_50 = 3.5u
    let on_50 = off_50 + 50n
    let off_300 = on_50 + 3u
    let on_300 = off_300 + 300n
    let off_end = on_300 + 3u
    let stop = off_end + 2u
    let edge_up = edge + 1n
    let off_50_down = off_50 + 1n
    let on_50_up = on_50 + 1n
    let off_300_down = off_300 + 1n
    let on_300_up = on_300 + 1n
    let off_end_down = off_end + 1n
    if control_index = 0
      alter @ven[pwl] = [ 0 0 $&edge 0 $&edge_up $&vcore_level $&off_50 $&vcore_level $&off_50_down 0 $&on_50 0 $&on_50_up $&vcore_level $&off_300 $&vcore_level $&off_300_down 0 $&on_300 0 $&on_300_up $&vcore_level $&off_end $&vcore_level $&off_end_down 0 ]
    else
      alter @voe[pwl] = [ 0 0 $&edge 0 $&edge_up $&vcore_level $&off_50 $&vcore_level $&off_50_down 0 $&on_50 0 $&on_50_up $&vcore_level $&off_300 $&vcore_level $&off_300_down 0 $&on_300 0 $&on_300_up $&vcore_level $&off_end $&vcore_level $&off_end_down 0 ]
    end
    tran 2n $&stop 0 10n
    if control_index = 0
      wrdata wake_en_$&code_index v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.ib_out) v(xdut.xcore.en_q) v(xdut.xcore.en_qn) v(xdut.xcore.oe_q) v(xdut.xcore.oe_qn) v(xdut.xcore.xout.tail) v(xdut.xcore.xout.tg) v(xdut.xcore.xout.src) v(xdut.xcore.xout.x) v(xdut.xcore.xout.mirror) v(xdut.xcore.xout.inn_gate) v(xdut.xcore.xout.on) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.rel_n) v(xdut.xcore.xout.on_n) v(xdut.xcore.xout.gate_down) v(xdut.xcore.xout.rel) v(xdut.xcore.xout.zero) v(xdut.xcore.xout.comp) v(xdut.xcore.xout.comp_mid) v(xdut.xcore.xout.cmp) v(xdut.xcore.xout.nd) v(xdut.xcore.xout.both) v(xdut.xcore.xout.nor_mid) v(xdut.xcore.xout.down) v(xdut.xcore.xout.comp_down) v(xdut.xcore.xout.push_bias) v(xdut.xcore.xout.push_mid) v(xdut.xcore.xout.hold_bias) v(xdut.xcore.xout.hold_mid) v(xdut.xcore.xout.hold_gate) v(xdut.xcore.xout.set) v(xdut.xcore.xout.cz_mid) v(xdut.xcore.xout.rel_nb) v(xdut.xcore.xout.nand_mid) v(xdut.xcore.xout.rel_f)
      echo "wake en $&code_index long $&edge $&off_50 wake_en_$&code_index"
      echo "wake en $&code_index off_50ns $&on_50 $&off_300 wake_en_$&code_index"
      echo "wake en $&code_index off_300ns $&on_300 $&off_end wake_en_$&code_index"
      echo "turnoff en $&code_index $&off_end $&stop wake_en_$&code_index"
      echo "stress en 0 $&stop wake_en_$&code_index"
    else
      wrdata wake_oe_$&code_index v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.ib_out) v(xdut.xcore.en_q) v(xdut.xcore.en_qn) v(xdut.xcore.oe_q) v(xdut.xcore.oe_qn) v(xdut.xcore.xout.tail) v(xdut.xcore.xout.tg) v(xdut.xcore.xout.src) v(xdut.xcore.xout.x) v(xdut.xcore.xout.mirror) v(xdut.xcore.xout.inn_gate) v(xdut.xcore.xout.on) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.rel_n) v(xdut.xcore.xout.on_n) v(xdut.xcore.xout.gate_down) v(xdut.xcore.xout.rel) v(xdut.xcore.xout.zero) v(xdut.xcore.xout.comp) v(xdut.xcore.xout.comp_mid) v(xdut.xcore.xout.cmp) v(xdut.xcore.xout.nd) v(xdut.xcore.xout.both) v(xdut.xcore.xout.nor_mid) v(xdut.xcore.xout.down) v(xdut.xcore.xout.comp_down) v(xdut.xcore.xout.push_bias) v(xdut.xcore.xout.push_mid) v(xdut.xcore.xout.hold_bias) v(xdut.xcore.xout.hold_mid) v(xdut.xcore.xout.hold_gate) v(xdut.xcore.xout.set) v(xdut.xcore.xout.cz_mid) v(xdut.xcore.xout.rel_nb) v(xdut.xcore.xout.nand_mid) v(xdut.xcore.xout.rel_f)
      echo "wake oe $&code_index long $&edge $&off_50 wake_oe_$&code_index"
      echo "wake oe $&code_index off_50ns $&on_50 $&off_300 wake_oe_$&code_index"
      echo "wake oe $&code_index off_300ns $&on_300 $&off_end wake_oe_$&code_index"
      echo "turnoff oe $&code_index $&off_end $&stop wake_oe_$&code_index"
      echo "stress oe 0 $&stop wake_oe_$&code_index"
    end
    let index = index + 1
  end
  let control_index = control_index + 1
end

* en falls at code 32, on from the operating point
alter @ven[pwl] = [ 0 $&vcore_level 0.3u $&vcore_level 0.301u 0 ]
alter @voe[pwl] = [ 0 $&vcore_level 1 $&vcore_level ]
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = $&vcore_level
tran 2n 2.3u 0 10n
wrdata turnoff_en_32 v(vout) v(vcmp) v(xdut.vtop) v(vdd) v(xdut.xcore.ib_out) v(xdut.xcore.en_q) v(xdut.xcore.en_qn) v(xdut.xcore.oe_q) v(xdut.xcore.oe_qn) v(xdut.xcore.xout.tail) v(xdut.xcore.xout.tg) v(xdut.xcore.xout.src) v(xdut.xcore.xout.x) v(xdut.xcore.xout.mirror) v(xdut.xcore.xout.inn_gate) v(xdut.xcore.xout.on) v(xdut.xcore.xout.gate) v(xdut.xcore.xout.rel_n) v(xdut.xcore.xout.on_n) v(xdut.xcore.xout.gate_down) v(xdut.xcore.xout.rel) v(xdut.xcore.xout.zero) v(xdut.xcore.xout.comp) v(xdut.xcore.xout.comp_mid) v(xdut.xcore.xout.cmp) v(xdut.xcore.xout.nd) v(xdut.xcore.xout.both) v(xdut.xcore.xout.nor_mid) v(xdut.xcore.xout.down) v(xdut.xcore.xout.comp_down) v(xdut.xcore.xout.push_bias) v(xdut.xcore.xout.push_mid) v(xdut.xcore.xout.hold_bias) v(xdut.xcore.xout.hold_mid) v(xdut.xcore.xout.hold_gate) v(xdut.xcore.xout.set) v(xdut.xcore.xout.cz_mid) v(xdut.xcore.xout.rel_nb) v(xdut.xcore.xout.nand_mid) v(xdut.xcore.xout.rel_f)
echo "turnoff en 32 3e-07 2.3e-06 turnoff_en_32"
echo "stress en 0 2.3e-06 turnoff_en_32"
.endc

.end
