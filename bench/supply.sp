* Aitstep supply current at code 63
.include ../ip/aitstep.sp

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* reference and bias current come from their own bench sources
Vref vref_source 0 1.2
Rref vref_source vref 10k
Vbias_supply bias_supply 0 {vdd}
Ibias bias_supply ibias 10u
Rbias bias_supply ibias 10meg

* code 63 through 2 kOhm
Vd0 d0_source 0 {vcore}
Vd1 d1_source 0 {vcore}
Vd2 d2_source 0 {vcore}
Vd3 d3_source 0 {vcore}
Vd4 d4_source 0 {vcore}
Vd5 d5_source 0 {vcore}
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
option klu
save i(vvdd) i(vvcore) v(vout)
tran 10n 6u 0 20n

* Average both supplies over the last 3 us, after settling
meas tran idd_avg avg i(vvdd) from=3u to=6u
meas tran icore_avg avg i(vvcore) from=3u to=6u
let idd_ua = -1e6 * (idd_avg + icore_avg)
let icore_ua = -1e6 * icore_avg
echo "idd_ua = $&idd_ua"
echo "icore_ua = $&icore_ua"
.endc

.end
