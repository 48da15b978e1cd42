* Aitstep power-down and comparator-only current, pin leakage
.include ../ip/aitstep.sp

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* reference through 10 kOhm; the bias has a supply of its own, so that
* the host's 10 uA can be left out of the power-down current
Vref vref_source 0 1.2
Rref vref_source vref 10k
Vbias bias_supply 0 {vdd}
Ibias bias_supply ibias 10u
Rbias bias_supply ibias 10meg

* code 63, en and oe from the control block, each through 2 kOhm
Vd d_source 0 {vcore}
Rd0 d_source d0 2k
Rd1 d_source d1 2k
Rd2 d_source d2 2k
Rd3 d_source d3 2k
Rd4 d_source d4 2k
Rd5 d_source d5 2k
Ven en_source 0 {vcore}
Voe oe_source 0 {vcore}
Ren en_source en 2k
Roe oe_source oe 2k

* pin load, and a 1.2 V source on the pin for the leakage run
Cload vout 0 10p
Rload vout 0 100k
Vforce force 0 1.2
Rforce force vout 1e15

* comparator on vcmp
Ccmp vcmp 0 0.5p

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

.control
option numdgt=8
let vcore_level = @vvcore[dc]
save i(vvdd) i(vvcore) i(vbias) i(vforce) v(vout) v(vcmp)

* oe falls at 1 us, en at 11 us, each followed by 10 us to settle
let oe_fall = 1u
let en_fall = 11u
let stop = 21u
let oe_done = oe_fall + 1n
let en_done = en_fall + 1n
alter @voe[pwl] = [ 0 $&vcore_level $&oe_fall $&vcore_level $&oe_done 0 ]
alter @ven[pwl] = [ 0 $&vcore_level $&en_fall $&vcore_level $&en_done 0 ]
let cmp_from = en_fall - 2u
let off_from = stop - 2u

* en alone falls in the third run, with oe left at 1
let en_only_fall = 1u
let en_only_stop = 11u
let en_only_done = en_only_fall + 1n
let en_only_from = en_only_stop - 2u
tran 10n $&stop 0 50n

* supply currents over the last 2 us of each mode
* A supply can take current back while its branches are off, so each one
* counts by its magnitude.
let idd_cmp_avg = 1
let icore_cmp_avg = 1
let ibias_cmp_avg = 1
let idd_off_avg = 1
let icore_off_avg = 1
let vcmp_off_low = -99
let vcmp_off_high = -99
meas tran idd_cmp_avg avg i(vvdd) from=$&cmp_from to=$&en_fall
meas tran icore_cmp_avg avg i(vvcore) from=$&cmp_from to=$&en_fall
meas tran ibias_cmp_avg avg i(vbias) from=$&cmp_from to=$&en_fall
meas tran idd_off_avg avg i(vvdd) from=$&off_from to=$&stop
meas tran icore_off_avg avg i(vvcore) from=$&off_from to=$&stop
meas tran vcmp_off_low min v(vcmp) from=$&off_from to=$&stop
meas tran vcmp_off_high max v(vcmp) from=$&off_from to=$&stop
if idd_cmp_avg = 1 or icore_cmp_avg = 1 or ibias_cmp_avg = 1 or idd_off_avg = 1 or icore_off_avg = 1 or vcmp_off_low = -99 or vcmp_off_high = -99
  echo "ERROR: a supply current was not measured"
  quit 1
end
let idd_cmp_ua = 1e6 * (abs(idd_cmp_avg) + abs(icore_cmp_avg) + abs(ibias_cmp_avg))
let idd_off_ua = 1e6 * (abs(idd_off_avg) + abs(icore_off_avg))
let icore_off_na = -1e9 * icore_off_avg
let vcmp_off_mv = 1000 * max(abs(vcmp_off_low), abs(vcmp_off_high))
echo "idd_cmp_ua = $&idd_cmp_ua"
echo "idd_oe_first_ua = $&idd_off_ua"
echo "icore_off_na = $&icore_off_na"

* Keep each figure in a variable, because a vector made after a tran
* belongs to that run's plot and is gone once the next tran starts.
set idd_oe_first = $&idd_off_ua
set vcmp_oe_first = $&vcmp_off_mv

* Hold the pin at 1.2 V with the load taken off, and read its current with
* the follower off in the comparator-only mode and in power-down.
alter rload = 1e15
alter rforce = 1
tran 10n $&stop 0 50n
let pin_cmp_avg = 1
let pin_off_avg = 1
meas tran pin_cmp_avg avg i(vforce) from=$&cmp_from to=$&en_fall
meas tran pin_off_avg avg i(vforce) from=$&off_from to=$&stop
if pin_cmp_avg = 1 or pin_off_avg = 1
  echo "ERROR: the pin current was not measured"
  quit 1
end
let pin_cmp_na = 1e9 * abs(pin_cmp_avg)
let pin_off_na = 1e9 * abs(pin_off_avg)
echo "pin_cmp_na = $&pin_cmp_na"
echo "pin_off_na = $&pin_off_na"
let pin_leak_now = max(pin_cmp_na, pin_off_na)
set pin_leak = $&pin_leak_now

* power down with oe left at 1
* The pin stays held, and the supply and pin currents and vcmp of the last
* 2 us count against the same rows.
alter @voe[pwl] = [ 0 $&vcore_level 1 $&vcore_level ]
alter @ven[pwl] = [ 0 $&vcore_level $&en_only_fall $&vcore_level $&en_only_done 0 ]
tran 10n $&en_only_stop 0 50n
let idd_en_only_avg = 1
let icore_en_only_avg = 1
let pin_en_only_avg = 1
let vcmp_en_only_low = -99
let vcmp_en_only_high = -99
meas tran idd_en_only_avg avg i(vvdd) from=$&en_only_from to=$&en_only_stop
meas tran icore_en_only_avg avg i(vvcore) from=$&en_only_from to=$&en_only_stop
meas tran pin_en_only_avg avg i(vforce) from=$&en_only_from to=$&en_only_stop
meas tran vcmp_en_only_low min v(vcmp) from=$&en_only_from to=$&en_only_stop
meas tran vcmp_en_only_high max v(vcmp) from=$&en_only_from to=$&en_only_stop
if idd_en_only_avg = 1 or icore_en_only_avg = 1 or pin_en_only_avg = 1 or vcmp_en_only_low = -99 or vcmp_en_only_high = -99
  echo "ERROR: a current of the power-down with oe at 1 was not measured"
  quit 1
end
let idd_en_only_ua = 1e6 * (abs(idd_en_only_avg) + abs(icore_en_only_avg))
let pin_en_only_na = 1e9 * abs(pin_en_only_avg)
let vcmp_en_only_mv = 1000 * max(abs(vcmp_en_only_low), abs(vcmp_en_only_high))
echo "idd_en_only_ua = $&idd_en_only_ua"
echo "pin_en_only_na = $&pin_en_only_na"
echo "vcmp_en_only_mv = $&vcmp_en_only_mv"

* worst of both orders
let idd_off_ua = max($idd_oe_first, idd_en_only_ua)
let vcmp_off_mv = max($vcmp_oe_first, vcmp_en_only_mv)
let vout_leak_na = max($pin_leak, pin_en_only_na)
echo "idd_off_ua = $&idd_off_ua"
echo "vcmp_off_mv = $&vcmp_off_mv"
echo "vout_leak_na = $&vout_leak_na"
.endc

.end
