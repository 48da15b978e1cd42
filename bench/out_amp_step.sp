* Output follower block steps
.include ../ip/out_amp.sp

* supply and bias sink
vdd vdd 0 {vdd}
ibias ib 0 5u
rbias ib 0 10meg

* follower on
Ven en 0 {vdd}
Ven_n en_n 0 0
Voe oe 0 {vdd}
Voe_n oe_n 0 0

* Take the tap's source as 40 kOhm, the mid-scale string (32 kOhm) plus six
* tree switches, because that is the slowest source any code can present.
vin source 0 dc 0 pwl(0 0 100n 0 101n 18.75m)
rsource source inp 40k
xdut inp out out ib en en_n oe oe_n vdd 0 out_amp
cpin out 0 10p
rpin out 0 100k

.control
save v(out)

* code 0 to 1 from the settled code-0 operating point
tran 2n 3u 0 5n
let miss = abs(v(out) - 18.75m) - 9.375m
let in_band_0_1_s = -1
meas tran in_band_0_1_s when miss=0 cross=last from=100n
let miss_end = miss[length(miss)-1]
if in_band_0_1_s < 100n or miss_end > 0
  echo "ERROR: step 0 to 1 did not settle"
  quit 1
end
let settle_01 = (in_band_0_1_s - 100n)*1e6
echo "settle_block_0_1_us = $&settle_01"

* code 1 to 0 from the settled code-1 operating point
alter @vin[pwl] = [ 0 18.75m 100n 18.75m 101n 0 ]
tran 2n 3u 0 5n
let miss = v(out) - 9.375m
let in_band_1_0_s = -1
meas tran in_band_1_0_s when miss=0 cross=last from=100n
let miss_end = miss[length(miss)-1]
if in_band_1_0_s < 100n or miss_end > 0
  echo "ERROR: step 1 to 0 did not settle"
  quit 1
end
let settle_10 = (in_band_1_0_s - 100n)*1e6
echo "settle_block_1_0_us = $&settle_10"

* code 0 to 63 and back, both from the code-0 operating point
alter @vin[pwl] = [ 0 0 100n 0 101n 1.18125 3.1u 1.18125 3.101u 0 ]
tran 2n 6.1u 0 5n
let peak_0_63_v = -1
meas tran peak_0_63_v max v(out) from=100n to=3.1u
let rise_miss = abs(v(out) - 1.18125) - 9.375m
let in_band_0_63_s = -1
meas tran in_band_0_63_s when rise_miss=0 cross=last from=100n to=3.1u
let fall_miss = v(out) - 9.375m
let in_band_63_0_s = -1
meas tran in_band_63_0_s when fall_miss=0 cross=last from=3.1u
let miss_end = fall_miss[length(fall_miss)-1]
if peak_0_63_v < 1.18125 - 9.375m or in_band_0_63_s < 100n or in_band_63_0_s < 3.1u or miss_end > 0
  echo "ERROR: step 0 to 63 and back did not settle"
  quit 1
end
let overshoot = (peak_0_63_v - 1.18125)*1000
let settle_063 = (in_band_0_63_s - 100n)*1e6
let settle_630 = (in_band_63_0_s - 3.1u)*1e6
echo "overshoot_block_0_63_mv = $&overshoot"
echo "settle_block_0_63_us = $&settle_063"
echo "settle_block_63_0_us = $&settle_630"
quit 0
.endc
.end
