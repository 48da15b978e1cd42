* Aitstep power-up in both supply orders
.include ../ip/aitstep.sp

* Three DACs run side by side, each with its own supplies, reference, bias
* and pin load. a and b sit at code 0 with en and oe following vcore: a takes
* vdd first and holds vcore off until vdd has settled, b takes vcore first.
* The reference rises with vdd. c comes up vdd first at code 63, runs, and
* then loses vcore, with en, oe and the code bits falling with it, while vdd
* stays up.

* supplies: ramps of 10 us for vdd and 1 us for vcore
Vvdd_a vdd_a 0 pwl(0 0 1u 0 11u {vdd})
Vvcore_a vcore_a 0 pwl(0 0 16u 0 17u {vcore})
Vref_a vref_source_a 0 pwl(0 0 1u 0 11u 1.2)
Vvdd_b vdd_b 0 pwl(0 0 3u 0 13u {vdd})
Vvcore_b vcore_b 0 pwl(0 0 1u 0 2u {vcore})
Vref_b vref_source_b 0 pwl(0 0 3u 0 13u 1.2)
Vvdd_c vdd_c 0 pwl(0 0 1u 0 3u {vdd})
Vvcore_c vcore_c 0 pwl(0 0 4u 0 5u {vcore} 12u {vcore} 13u 0)
Vref_c vref_source_c 0 pwl(0 0 1u 0 3u 1.2)

* reference through 10 kOhm, bias current from vdd with its source resistance
* The reference pin carries 1 pF of pin and source capacitance. Without it
* the transient stalls on the reference input while vdd passes about 0.75 V.
Rref_a vref_source_a vref_a 10k
Cref_a vref_a 0 1p
Ibias_a vdd_a ibias_a 10u
Rbias_a vdd_a ibias_a 10meg
Rref_b vref_source_b vref_b 10k
Cref_b vref_b 0 1p
Ibias_b vdd_b ibias_b 10u
Rbias_b vdd_b ibias_b 10meg
Rref_c vref_source_c vref_c 10k
Cref_c vref_c 0 1p

* c takes its bias from a supply of its own, so that its supply current
* leaves out the host's 10 uA
Vbias_c bias_supply_c 0 pwl(0 0 1u 0 3u {vdd})
Ibias_c bias_supply_c ibias_c 10u
Rbias_c bias_supply_c ibias_c 10meg

* code 0, each bit through 2 kOhm to ground
Rd0_a d0_a 0 2k
Rd1_a d1_a 0 2k
Rd2_a d2_a 0 2k
Rd3_a d3_a 0 2k
Rd4_a d4_a 0 2k
Rd5_a d5_a 0 2k
Rd0_b d0_b 0 2k
Rd1_b d1_b 0 2k
Rd2_b d2_b 0 2k
Rd3_b d3_b 0 2k
Rd4_b d4_b 0 2k
Rd5_b d5_b 0 2k

* en and oe of a and b held at 1 by their core supply
Ren_a en_a vcore_a 2k
Roe_a oe_a vcore_a 2k
Ren_b en_b vcore_b 2k
Roe_b oe_b vcore_b 2k

* code 63, en and oe of c from its core supply
Rd0_c d0_c vcore_c 2k
Rd1_c d1_c vcore_c 2k
Rd2_c d2_c vcore_c 2k
Rd3_c d3_c vcore_c 2k
Rd4_c d4_c vcore_c 2k
Rd5_c d5_c vcore_c 2k
Ren_c en_c vcore_c 2k
Roe_c oe_c vcore_c 2k

* pin loads
Cload_a vout_a 0 10p
Rload_a vout_a 0 100k
Cload_b vout_b 0 10p
Rload_b vout_b 0 100k
Cload_c vout_c 0 10p
Rload_c vout_c 0 100k

* comparator loads on vcmp
Ccmp_a vcmp_a 0 0.5p
Ccmp_b vcmp_b 0 0.5p
Ccmp_c vcmp_c 0 0.5p

Xa vdd_a vcore_a 0 d5_a d4_a d3_a d2_a d1_a d0_a en_a oe_a vref_a ibias_a vout_a vcmp_a aitstep
Xb vdd_b vcore_b 0 d5_b d4_b d3_b d2_b d1_b d0_b en_b oe_b vref_b ibias_b vout_b vcmp_b aitstep
Xc vdd_c vcore_c 0 d5_c d4_c d3_c d2_c d1_c d0_c en_c oe_c vref_c ibias_c vout_c vcmp_c aitstep

.control
set wr_singlescale
set wr_vecnames

* read the ramps back from the supply sources
let ramp_vdd_a = @vvdd_a[pwl]
let ramp_vcore_a = @vvcore_a[pwl]
let ramp_vdd_b = @vvdd_b[pwl]
let vdd_up_a = ramp_vdd_a[4]
let vcore_on_a = ramp_vcore_a[2]
let vdd_up_b = ramp_vdd_b[4]
let ramp_vcore_c = @vvcore_c[pwl]
let vcore_off_c = ramp_vcore_c[6]
let sleep_end = vcore_off_c + 20u
let sleep_start = sleep_end - 1u
let awake_end = vcore_off_c
let awake_start = awake_end - 1u
let finish = sleep_end

* Hold charge to 0.1 fC. With the default 10 fC the transient stalls on the
* reference follower's input at -40 C while vdd passes about 0.9 V.
option chgtol=1e-16

* Every node of each output follower is saved as well, for the voltage across its devices.
save v(vout_a) v(vout_b) v(vdd_a) v(vdd_b) v(vcmp_a) v(vcmp_b) v(vcmp_c) i(vvdd_c) i(vvcore_c)
+ v(xa.xcore.b0) v(xa.xcore.b1) v(xa.xcore.b2) v(xa.xcore.b3) v(xa.xcore.b4) v(xa.xcore.b5)
+ v(xa.xcore.bn0) v(xa.xcore.bn1) v(xa.xcore.bn2) v(xa.xcore.bn3) v(xa.xcore.bn4) v(xa.xcore.bn5)
+ v(xa.xcore.pb0) v(xa.xcore.pb1) v(xa.xcore.pb2) v(xa.xcore.pb3) v(xa.xcore.pb4) v(xa.xcore.pb5)
+ v(xa.xcore.pbn0) v(xa.xcore.pbn1) v(xa.xcore.pbn2) v(xa.xcore.pbn3) v(xa.xcore.pbn4) v(xa.xcore.pbn5)
+ v(xb.xcore.b0) v(xb.xcore.b1) v(xb.xcore.b2) v(xb.xcore.b3) v(xb.xcore.b4) v(xb.xcore.b5)
+ v(xb.xcore.bn0) v(xb.xcore.bn1) v(xb.xcore.bn2) v(xb.xcore.bn3) v(xb.xcore.bn4) v(xb.xcore.bn5)
+ v(xb.xcore.pb0) v(xb.xcore.pb1) v(xb.xcore.pb2) v(xb.xcore.pb3) v(xb.xcore.pb4) v(xb.xcore.pb5)
+ v(xb.xcore.pbn0) v(xb.xcore.pbn1) v(xb.xcore.pbn2) v(xb.xcore.pbn3) v(xb.xcore.pbn4) v(xb.xcore.pbn5)
+ v(xa.xcore.ib_out) v(xa.xcore.en_q) v(xa.xcore.en_qn) v(xa.xcore.oe_q) v(xa.xcore.oe_qn)
+ v(xa.xcore.xout.tail) v(xa.xcore.xout.tg) v(xa.xcore.xout.src) v(xa.xcore.xout.x)
+ v(xa.xcore.xout.mirror) v(xa.xcore.xout.inn_gate) v(xa.xcore.xout.on) v(xa.xcore.xout.gate)
+ v(xa.xcore.xout.rel_n) v(xa.xcore.xout.on_n) v(xa.xcore.xout.gate_down) v(xa.xcore.xout.rel)
+ v(xa.xcore.xout.zero) v(xa.xcore.xout.comp) v(xa.xcore.xout.comp_mid) v(xa.xcore.xout.cmp)
+ v(xa.xcore.xout.nd) v(xa.xcore.xout.both) v(xa.xcore.xout.nor_mid) v(xa.xcore.xout.down)
+ v(xa.xcore.xout.comp_down) v(xa.xcore.xout.push_bias) v(xa.xcore.xout.push_mid)
+ v(xa.xcore.xout.hold_bias) v(xa.xcore.xout.hold_mid) v(xa.xcore.xout.hold_gate)
+ v(xa.xcore.xout.set) v(xa.xcore.xout.cz_mid) v(xa.xcore.xout.rel_nb) v(xa.xcore.xout.nand_mid) v(xa.xcore.xout.rel_f) v(xb.xcore.ib_out) v(xb.xcore.en_q) v(xb.xcore.en_qn) v(xb.xcore.oe_q)
+ v(xb.xcore.oe_qn) v(xb.xcore.xout.tail) v(xb.xcore.xout.tg) v(xb.xcore.xout.src)
+ v(xb.xcore.xout.x) v(xb.xcore.xout.mirror) v(xb.xcore.xout.inn_gate) v(xb.xcore.xout.on)
+ v(xb.xcore.xout.gate) v(xb.xcore.xout.rel_n) v(xb.xcore.xout.on_n) v(xb.xcore.xout.gate_down)
+ v(xb.xcore.xout.rel) v(xb.xcore.xout.zero) v(xb.xcore.xout.comp) v(xb.xcore.xout.comp_mid)
+ v(xb.xcore.xout.cmp) v(xb.xcore.xout.nd) v(xb.xcore.xout.both) v(xb.xcore.xout.nor_mid)
+ v(xb.xcore.xout.down) v(xb.xcore.xout.comp_down) v(xb.xcore.xout.push_bias)
+ v(xb.xcore.xout.push_mid) v(xb.xcore.xout.hold_bias) v(xb.xcore.xout.hold_mid)
+ v(xb.xcore.xout.hold_gate) v(xb.xcore.xout.set) v(xb.xcore.xout.cz_mid) v(xb.xcore.xout.rel_nb) v(xb.xcore.xout.nand_mid) v(xb.xcore.xout.rel_f)
* Start from zero with uic. Every supply and reference is at 0 V at time 0,
* and the operating point of three dead DACs fails every gmin and source
* stepping at ss_cold, because nothing conducts.
tran 5n $&finish 0 20n uic

* supply current of c and its vcmp in the last 1 us before vcore falls
let idd_awake_avg = 1
let vcmp_awake_low = -99
let vcmp_awake_high = -99
meas tran idd_awake_avg avg i(vvdd_c) from=$&awake_start to=$&awake_end
meas tran vcmp_awake_low min v(vcmp_c) from=$&awake_start to=$&awake_end
meas tran vcmp_awake_high max v(vcmp_c) from=$&awake_start to=$&awake_end
if idd_awake_avg = 1 or vcmp_awake_low = -99 or vcmp_awake_high = -99
  echo "ERROR: awake current or vcmp not measured"
  quit 1
end
let idd_awake = -idd_awake_avg

* supply current of c and its vcmp 19 to 20 us after vcore went
let idd_sleep_avg = 1
let icore_sleep_avg = 1
let vcmp_sleep_low = -99
let vcmp_sleep_high = -99
meas tran idd_sleep_avg avg i(vvdd_c) from=$&sleep_start to=$&sleep_end
meas tran icore_sleep_avg avg i(vvcore_c) from=$&sleep_start to=$&sleep_end
meas tran vcmp_sleep_low min v(vcmp_c) from=$&sleep_start to=$&sleep_end
meas tran vcmp_sleep_high max v(vcmp_c) from=$&sleep_start to=$&sleep_end
if idd_sleep_avg = 1 or icore_sleep_avg = 1 or vcmp_sleep_low = -99 or vcmp_sleep_high = -99
  echo "ERROR: sleep current or vcmp not measured"
  quit 1
end
let idd_sleep_ua = 1e6 * (abs(idd_sleep_avg) + abs(icore_sleep_avg))
let sleep_vcmp_mv = 1000 * max(abs(vcmp_sleep_low), abs(vcmp_sleep_high))
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "sleep_vcmp_mv = $&sleep_vcmp_mv"

wrdata powerup.txt v(vout_a) v(vout_b) v(vdd_a) v(vdd_b) v(vcmp_a) v(vcmp_b)
+ v(xa.xcore.b0) v(xa.xcore.b1) v(xa.xcore.b2) v(xa.xcore.b3) v(xa.xcore.b4) v(xa.xcore.b5)
+ v(xa.xcore.bn0) v(xa.xcore.bn1) v(xa.xcore.bn2) v(xa.xcore.bn3) v(xa.xcore.bn4) v(xa.xcore.bn5)
+ v(xa.xcore.pb0) v(xa.xcore.pb1) v(xa.xcore.pb2) v(xa.xcore.pb3) v(xa.xcore.pb4) v(xa.xcore.pb5)
+ v(xa.xcore.pbn0) v(xa.xcore.pbn1) v(xa.xcore.pbn2) v(xa.xcore.pbn3) v(xa.xcore.pbn4) v(xa.xcore.pbn5)
+ v(xb.xcore.b0) v(xb.xcore.b1) v(xb.xcore.b2) v(xb.xcore.b3) v(xb.xcore.b4) v(xb.xcore.b5)
+ v(xb.xcore.bn0) v(xb.xcore.bn1) v(xb.xcore.bn2) v(xb.xcore.bn3) v(xb.xcore.bn4) v(xb.xcore.bn5)
+ v(xb.xcore.pb0) v(xb.xcore.pb1) v(xb.xcore.pb2) v(xb.xcore.pb3) v(xb.xcore.pb4) v(xb.xcore.pb5)
+ v(xb.xcore.pbn0) v(xb.xcore.pbn1) v(xb.xcore.pbn2) v(xb.xcore.pbn3) v(xb.xcore.pbn4) v(xb.xcore.pbn5)
+ v(xa.xcore.ib_out) v(xa.xcore.en_q) v(xa.xcore.en_qn) v(xa.xcore.oe_q) v(xa.xcore.oe_qn)
+ v(xa.xcore.xout.tail) v(xa.xcore.xout.tg) v(xa.xcore.xout.src) v(xa.xcore.xout.x)
+ v(xa.xcore.xout.mirror) v(xa.xcore.xout.inn_gate) v(xa.xcore.xout.on) v(xa.xcore.xout.gate)
+ v(xa.xcore.xout.rel_n) v(xa.xcore.xout.on_n) v(xa.xcore.xout.gate_down) v(xa.xcore.xout.rel)
+ v(xa.xcore.xout.zero) v(xa.xcore.xout.comp) v(xa.xcore.xout.comp_mid) v(xa.xcore.xout.cmp)
+ v(xa.xcore.xout.nd) v(xa.xcore.xout.both) v(xa.xcore.xout.nor_mid) v(xa.xcore.xout.down)
+ v(xa.xcore.xout.comp_down) v(xa.xcore.xout.push_bias) v(xa.xcore.xout.push_mid)
+ v(xa.xcore.xout.hold_bias) v(xa.xcore.xout.hold_mid) v(xa.xcore.xout.hold_gate)
+ v(xa.xcore.xout.set) v(xa.xcore.xout.cz_mid) v(xa.xcore.xout.rel_nb) v(xa.xcore.xout.nand_mid) v(xa.xcore.xout.rel_f) v(xb.xcore.ib_out) v(xb.xcore.en_q) v(xb.xcore.en_qn) v(xb.xcore.oe_q)
+ v(xb.xcore.oe_qn) v(xb.xcore.xout.tail) v(xb.xcore.xout.tg) v(xb.xcore.xout.src)
+ v(xb.xcore.xout.x) v(xb.xcore.xout.mirror) v(xb.xcore.xout.inn_gate) v(xb.xcore.xout.on)
+ v(xb.xcore.xout.gate) v(xb.xcore.xout.rel_n) v(xb.xcore.xout.on_n) v(xb.xcore.xout.gate_down)
+ v(xb.xcore.xout.rel) v(xb.xcore.xout.zero) v(xb.xcore.xout.comp) v(xb.xcore.xout.comp_mid)
+ v(xb.xcore.xout.cmp) v(xb.xcore.xout.nd) v(xb.xcore.xout.both) v(xb.xcore.xout.nor_mid)
+ v(xb.xcore.xout.down) v(xb.xcore.xout.comp_down) v(xb.xcore.xout.push_bias)
+ v(xb.xcore.xout.push_mid) v(xb.xcore.xout.hold_bias) v(xb.xcore.xout.hold_mid)
+ v(xb.xcore.xout.hold_gate) v(xb.xcore.xout.set) v(xb.xcore.xout.cz_mid) v(xb.xcore.xout.rel_nb) v(xb.xcore.xout.nand_mid) v(xb.xcore.xout.rel_f)

* windows for the measurement script: order, vdd settled, vcore on, end
echo "order a $&vdd_up_a $&vcore_on_a $&finish"
echo "order b $&vdd_up_b 0 $&finish"

* c before vcore falls: code, supply current, lowest and highest vcmp
echo "awake c 63 $&idd_awake $&vcmp_awake_low $&vcmp_awake_high"
.endc

.end
