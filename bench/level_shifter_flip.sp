* Level shifter flip testbench
.include ../ip/level_shifter.sp
.include ../ip/vcore_detect.sp

* supplies
vvdd vdd 0 {vdd}
vvcore vcore 0 {vcore}

* code bit, 1 ns edges through 2 kOhm
vd dsrc 0 pulse(0 {vcore} 100n 1n 1n 299n 1000n)
rd dsrc d 2k

xls d q qn pq pqn rst vcore vdd 0 level_shifter

* detector, with the reset gates of seven more shifters and the rst wire
xdet vcore rst vdd 0 vcore_detect
xrst_load1 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load2 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load3 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load4 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load5 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load6 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load7 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrst rst 0 cparasitic c=50f

* level-0 load on each output, the heaviest tree level
* q and qn carry 32 NMOS halves, pq and pqn the 16 PMOS halves on the upper taps.
vtap tap 0 0.6
vtap_p tap_p 0 0.9
xnq tap q tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xcq q 0 cap_cmim w=5.7u l=5.7u
xnqn tap qn tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xcqn qn 0 cap_cmim w=5.7u l=5.7u
xppq tap_p pq tap_p vdd sg13_hv_pmos w=8u l=0.4u ng=16
xcpq pq 0 cap_cmim w=5.7u l=5.7u
xppqn tap_p pqn tap_p vdd sg13_hv_pmos w=8u l=0.4u ng=16
xcpqn pqn 0 cap_cmim w=5.7u l=5.7u

* lower of the two NMOS gates, higher of the two PMOS gates
bover over 0 v=min(v(q), v(qn))
bover_p over_p 0 v=max(v(pq), v(pqn))

* Each sibling switch conducts while its NMOS gate is high or its PMOS gate is low.
bon_a on_a 0 v=max(v(q), v(vdd) - v(pq))
bon_b on_b 0 v=max(v(qn), v(vdd) - v(pqn))
bover_switch over_switch 0 v=min(v(on_a), v(on_b))

.control
set num_threads=1
option seed=1
tran 0.05n 700n

* Preset every figure to a sentinel because a failed meas leaves an older value behind.
let vdd_v = v(vdd)[0]
let vcore_v = v(vcore)[0]
let tq_rise = -1
let tqn_fall = -1
let tq_fall = -1
let tqn_rise = -1
let tpq_fall = -1
let tpqn_rise = -1
let tpq_rise = -1
let tpqn_fall = -1
let overlap_v = -1
let over_p_min = -1
let overlap_switch_v = -1
let qn_at_q_start = -1
let q_at_qn_start = -1
let pqn_at_pq_start = -1
let pq_at_pqn_start = -1
let i_vdd_d1 = -1
let i_vdd_d0 = -1
let i_vcore_d1 = -1
let i_vcore_d0 = -1
let rst_max = -99

* delays from the d edge to 90 % of the swing, NMOS gate outputs
meas tran tq_rise trig v(dsrc) val=vcore_v/2 rise=1 targ v(q) val=0.9*vdd_v rise=1
meas tran tqn_fall trig v(dsrc) val=vcore_v/2 rise=1 targ v(qn) val=0.1*vdd_v fall=1
meas tran tq_fall trig v(dsrc) val=vcore_v/2 fall=1 targ v(q) val=0.1*vdd_v fall=1
meas tran tqn_rise trig v(dsrc) val=vcore_v/2 fall=1 targ v(qn) val=0.9*vdd_v rise=1

* the same for the PMOS gate outputs
meas tran tpq_fall trig v(dsrc) val=vcore_v/2 rise=1 targ v(pq) val=0.1*vdd_v fall=1
meas tran tpqn_rise trig v(dsrc) val=vcore_v/2 rise=1 targ v(pqn) val=0.9*vdd_v rise=1
meas tran tpq_rise trig v(dsrc) val=vcore_v/2 fall=1 targ v(pq) val=0.9*vdd_v rise=1
meas tran tpqn_fall trig v(dsrc) val=vcore_v/2 fall=1 targ v(pqn) val=0.1*vdd_v fall=1

* overlap and order of the output edges
meas tran overlap_v max v(over) from=90n to=700n
meas tran over_p_min min v(over_p) from=90n to=700n
meas tran overlap_switch_v max v(over_switch) from=90n to=700n
meas tran qn_at_q_start find v(qn) when v(q)=0.1*vdd_v rise=1
meas tran q_at_qn_start find v(q) when v(qn)=0.1*vdd_v rise=1
meas tran pqn_at_pq_start find v(pqn) when v(pq)=0.9*vdd_v fall=1
meas tran pq_at_pqn_start find v(pq) when v(pqn)=0.9*vdd_v fall=1

* reset held off while vcore is present
meas tran rst_max max v(rst) from=0 to=700n

* static supply current with d high and with d low
meas tran i_vdd_d1 avg i(vvdd) from=380n to=399n
meas tran i_vcore_d1 avg i(vvcore) from=380n to=399n
meas tran i_vdd_d0 avg i(vvdd) from=680n to=699n
meas tran i_vcore_d0 avg i(vvcore) from=680n to=699n

* Void the run if any figure is missing or the operating point did not start at code 0.
let missing = 0
if v(q)[0] > 0.1*vdd_v
  let missing = missing + 1
end
if v(qn)[0] < 0.9*vdd_v
  let missing = missing + 1
end
if v(pq)[0] < 0.9*vdd_v
  let missing = missing + 1
end
if v(pqn)[0] > 0.1*vdd_v
  let missing = missing + 1
end
if tq_rise < 0
  let missing = missing + 1
end
if tqn_fall < 0
  let missing = missing + 1
end
if tq_fall < 0
  let missing = missing + 1
end
if tqn_rise < 0
  let missing = missing + 1
end
if tpq_fall < 0
  let missing = missing + 1
end
if tpqn_rise < 0
  let missing = missing + 1
end
if tpq_rise < 0
  let missing = missing + 1
end
if tpqn_fall < 0
  let missing = missing + 1
end
if overlap_v < 0
  let missing = missing + 1
end
if over_p_min < 0
  let missing = missing + 1
end
if overlap_switch_v < 0
  let missing = missing + 1
end
if qn_at_q_start = -1
  let missing = missing + 1
end
if q_at_qn_start = -1
  let missing = missing + 1
end
if pqn_at_pq_start = -1
  let missing = missing + 1
end
if pq_at_pqn_start = -1
  let missing = missing + 1
end
if rst_max = -99
  let missing = missing + 1
end
if i_vdd_d1 = -1
  let missing = missing + 1
end
if i_vdd_d0 = -1
  let missing = missing + 1
end
if missing > 0
  echo "ERROR: $&missing measurement(s) failed"
  quit 1
end
if rst_max > 0.1*vdd_v
  echo "ERROR: rst rose to $&rst_max V with vcore present"
  quit 1
end

* report
let tq_rise_ns = tq_rise*1e9
let tq_fall_ns = tq_fall*1e9
let tqn_rise_ns = tqn_rise*1e9
let tqn_fall_ns = tqn_fall*1e9
let tpq_rise_ns = tpq_rise*1e9
let tpq_fall_ns = tpq_fall*1e9
let tpqn_rise_ns = tpqn_rise*1e9
let tpqn_fall_ns = tpqn_fall*1e9
let turnoff_ns = max(max(tq_fall_ns, tqn_fall_ns), max(tpq_rise_ns, tpqn_rise_ns))
let overlap_p_v = vdd_v - over_p_min
let i_d1 = -(i_vdd_d1 + i_vcore_d1)*1e9
let i_d0 = -(i_vdd_d0 + i_vcore_d0)*1e9
let istatic_na = max(abs(i_d1), abs(i_d0))
echo "tq_rise_ns = $&tq_rise_ns"
echo "tq_fall_ns = $&tq_fall_ns"
echo "tqn_rise_ns = $&tqn_rise_ns"
echo "tqn_fall_ns = $&tqn_fall_ns"
echo "tpq_rise_ns = $&tpq_rise_ns"
echo "tpq_fall_ns = $&tpq_fall_ns"
echo "tpqn_rise_ns = $&tpqn_rise_ns"
echo "tpqn_fall_ns = $&tpqn_fall_ns"
echo "turnoff_ns = $&turnoff_ns"
echo "overlap_v = $&overlap_v"
echo "overlap_p_v = $&overlap_p_v"
echo "overlap_switch_v = $&overlap_switch_v"
echo "qn_at_q_start_v = $&qn_at_q_start"
echo "q_at_qn_start_v = $&q_at_qn_start"
echo "pqn_at_pq_start_v = $&pqn_at_pq_start"
echo "pq_at_pqn_start_v = $&pq_at_pqn_start"
echo "istatic_d1_na = $&i_d1"
echo "istatic_d0_na = $&i_d0"
echo "istatic_na = $&istatic_na"
echo "rst_max_v = $&rst_max"
quit 0
.endc
.end
