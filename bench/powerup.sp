* Aitstep power-up in both supply orders
.include ../ip/aitstep.sp

* Two DACs run side by side at code 0, each with its own supplies,
* reference, bias and pin load: a takes vdd first and holds vcore off until
* vdd has settled, b takes vcore first. The reference rises with vdd.

* supplies: ramps of 10 us for vdd and 1 us for vcore
Vvdd_a vdd_a 0 pwl(0 0 1u 0 11u {vdd})
Vvcore_a vcore_a 0 pwl(0 0 16u 0 17u {vcore})
Vref_a vref_source_a 0 pwl(0 0 1u 0 11u 1.2)
Vvdd_b vdd_b 0 pwl(0 0 3u 0 13u {vdd})
Vvcore_b vcore_b 0 pwl(0 0 1u 0 2u {vcore})
Vref_b vref_source_b 0 pwl(0 0 3u 0 13u 1.2)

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

* pin loads
Cload_a vout_a 0 10p
Rload_a vout_a 0 100k
Cload_b vout_b 0 10p
Rload_b vout_b 0 100k

Xa vdd_a vcore_a 0 d5_a d4_a d3_a d2_a d1_a d0_a vref_a ibias_a vout_a aitstep
Xb vdd_b vcore_b 0 d5_b d4_b d3_b d2_b d1_b d0_b vref_b ibias_b vout_b aitstep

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
let finish = 20u

* Hold charge to 0.1 fC. With the default 10 fC the transient stalls on the
* reference follower's input at -40 C while vdd passes about 0.9 V.
option chgtol=1e-16

save v(vout_a) v(vout_b) v(vdd_a) v(vdd_b)
+ v(xa.xcore.b0) v(xa.xcore.b1) v(xa.xcore.b2) v(xa.xcore.b3) v(xa.xcore.b4) v(xa.xcore.b5)
+ v(xa.xcore.bn0) v(xa.xcore.bn1) v(xa.xcore.bn2) v(xa.xcore.bn3) v(xa.xcore.bn4) v(xa.xcore.bn5)
+ v(xa.xcore.pb0) v(xa.xcore.pb1) v(xa.xcore.pb2) v(xa.xcore.pb3) v(xa.xcore.pb4) v(xa.xcore.pb5)
+ v(xa.xcore.pbn0) v(xa.xcore.pbn1) v(xa.xcore.pbn2) v(xa.xcore.pbn3) v(xa.xcore.pbn4) v(xa.xcore.pbn5)
+ v(xb.xcore.b0) v(xb.xcore.b1) v(xb.xcore.b2) v(xb.xcore.b3) v(xb.xcore.b4) v(xb.xcore.b5)
+ v(xb.xcore.bn0) v(xb.xcore.bn1) v(xb.xcore.bn2) v(xb.xcore.bn3) v(xb.xcore.bn4) v(xb.xcore.bn5)
+ v(xb.xcore.pb0) v(xb.xcore.pb1) v(xb.xcore.pb2) v(xb.xcore.pb3) v(xb.xcore.pb4) v(xb.xcore.pb5)
+ v(xb.xcore.pbn0) v(xb.xcore.pbn1) v(xb.xcore.pbn2) v(xb.xcore.pbn3) v(xb.xcore.pbn4) v(xb.xcore.pbn5)
tran 5n $&finish 0 20n
wrdata powerup.txt v(vout_a) v(vout_b) v(vdd_a) v(vdd_b)
+ v(xa.xcore.b0) v(xa.xcore.b1) v(xa.xcore.b2) v(xa.xcore.b3) v(xa.xcore.b4) v(xa.xcore.b5)
+ v(xa.xcore.bn0) v(xa.xcore.bn1) v(xa.xcore.bn2) v(xa.xcore.bn3) v(xa.xcore.bn4) v(xa.xcore.bn5)
+ v(xa.xcore.pb0) v(xa.xcore.pb1) v(xa.xcore.pb2) v(xa.xcore.pb3) v(xa.xcore.pb4) v(xa.xcore.pb5)
+ v(xa.xcore.pbn0) v(xa.xcore.pbn1) v(xa.xcore.pbn2) v(xa.xcore.pbn3) v(xa.xcore.pbn4) v(xa.xcore.pbn5)
+ v(xb.xcore.b0) v(xb.xcore.b1) v(xb.xcore.b2) v(xb.xcore.b3) v(xb.xcore.b4) v(xb.xcore.b5)
+ v(xb.xcore.bn0) v(xb.xcore.bn1) v(xb.xcore.bn2) v(xb.xcore.bn3) v(xb.xcore.bn4) v(xb.xcore.bn5)
+ v(xb.xcore.pb0) v(xb.xcore.pb1) v(xb.xcore.pb2) v(xb.xcore.pb3) v(xb.xcore.pb4) v(xb.xcore.pb5)
+ v(xb.xcore.pbn0) v(xb.xcore.pbn1) v(xb.xcore.pbn2) v(xb.xcore.pbn3) v(xb.xcore.pbn4) v(xb.xcore.pbn5)

* windows for the measurement script: order, vdd settled, vcore on, end
echo "order a $&vdd_up_a $&vcore_on_a $&finish"
echo "order b $&vdd_up_b 0 $&finish"
.endc

.end
