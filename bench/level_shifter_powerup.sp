* Level shifter power-up testbench
.include ../ip/level_shifter.sp
.include ../ip/vcore_detect.sp

* Three copies run side by side, each with its own supplies.
* a: vdd ramps over 10 us while vcore stays at 0 V until 20 us, d low
* b: vcore first, vdd ramps from 5 us to 15 us, d low
* c: as b with d following vcore (code 1)

* supplies, order a
vvdd_a vdd_a 0 pwl(0 0 10u {vdd})
vvcore_a vcore_a 0 pwl(0 0 20u 0 21u {vcore})
vd_a dsrc_a 0 0

* supplies, orders b and c
vvdd_b vdd_b 0 pwl(0 0 5u 0 15u {vdd})
vvcore_b vcore_b 0 pwl(0 0 1u {vcore})
vd_b dsrc_b 0 0
vvdd_c vdd_c 0 pwl(0 0 5u 0 15u {vdd})
vvcore_c vcore_c 0 pwl(0 0 1u {vcore})
vd_c dsrc_c 0 pwl(0 0 1u {vcore})

* shifters
rd_a dsrc_a d_a 2k
rd_b dsrc_b d_b 2k
rd_c dsrc_c d_c 2k
xls_a d_a q_a qn_a pq_a pqn_a rst_a vcore_a vdd_a 0 level_shifter
xls_b d_b q_b qn_b pq_b pqn_b rst_b vcore_b vdd_b 0 level_shifter
xls_c d_c q_c qn_c pq_c pqn_c rst_c vcore_c vdd_c 0 level_shifter

* one detector a supply set, with the reset gates of seven more shifters and the rst wire
xdet_a vcore_a rst_a vdd_a 0 vcore_detect
xrst_load1_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load2_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load3_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load4_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load5_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load6_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load7_a 0 rst_a 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrst_a rst_a 0 cparasitic c=50f
xdet_b vcore_b rst_b vdd_b 0 vcore_detect
xrst_load1_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load2_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load3_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load4_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load5_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load6_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load7_b 0 rst_b 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrst_b rst_b 0 cparasitic c=50f
xdet_c vcore_c rst_c vdd_c 0 vcore_detect
xrst_load1_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load2_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load3_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load4_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load5_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load6_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load7_c 0 rst_c 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrst_c rst_c 0 cparasitic c=50f

* level-0 loads
vtap tap 0 0.6
vtap_p tap_p 0 0.9
xn_q_a tap q_a tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_q_a q_a 0 cap_cmim w=5.7u l=5.7u
xn_qn_a tap qn_a tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_qn_a qn_a 0 cap_cmim w=5.7u l=5.7u
xp_pq_a tap_p pq_a tap_p vdd_a sg13_hv_pmos w=8u l=0.4u ng=16
xc_pq_a pq_a 0 cap_cmim w=5.7u l=5.7u
xp_pqn_a tap_p pqn_a tap_p vdd_a sg13_hv_pmos w=8u l=0.4u ng=16
xc_pqn_a pqn_a 0 cap_cmim w=5.7u l=5.7u
xn_q_b tap q_b tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_q_b q_b 0 cap_cmim w=5.7u l=5.7u
xn_qn_b tap qn_b tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_qn_b qn_b 0 cap_cmim w=5.7u l=5.7u
xp_pq_b tap_p pq_b tap_p vdd_b sg13_hv_pmos w=8u l=0.4u ng=16
xc_pq_b pq_b 0 cap_cmim w=5.7u l=5.7u
xp_pqn_b tap_p pqn_b tap_p vdd_b sg13_hv_pmos w=8u l=0.4u ng=16
xc_pqn_b pqn_b 0 cap_cmim w=5.7u l=5.7u
xn_q_c tap q_c tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_q_c q_c 0 cap_cmim w=5.7u l=5.7u
xn_qn_c tap qn_c tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xc_qn_c qn_c 0 cap_cmim w=5.7u l=5.7u
xp_pq_c tap_p pq_c tap_p vdd_c sg13_hv_pmos w=8u l=0.4u ng=16
xc_pq_c pq_c 0 cap_cmim w=5.7u l=5.7u
xp_pqn_c tap_p pqn_c tap_p vdd_c sg13_hv_pmos w=8u l=0.4u ng=16
xc_pqn_c pqn_c 0 cap_cmim w=5.7u l=5.7u

* The taps start at their levels under uic. Started at 0 V, they would step
* at the first time point and kick q and qn through the load gates by 60 to 80 mV.
.ic v(tap)=0.6 v(tap_p)=0.9

* lower of the two NMOS gates, higher of the two PMOS gates, and both switches on
bover_a over_a 0 v=min(v(q_a), v(qn_a))
bover_p_a over_p_a 0 v=v(vdd_a) - max(v(pq_a), v(pqn_a))
bover_switch_a over_switch_a 0 v=min(max(v(q_a), v(vdd_a) - v(pq_a)), max(v(qn_a), v(vdd_a) - v(pqn_a)))
bover_b over_b 0 v=min(v(q_b), v(qn_b))
bover_p_b over_p_b 0 v=v(vdd_b) - max(v(pq_b), v(pqn_b))
bover_switch_b over_switch_b 0 v=min(max(v(q_b), v(vdd_b) - v(pq_b)), max(v(qn_b), v(vdd_b) - v(pqn_b)))
bover_c over_c 0 v=min(v(q_c), v(qn_c))
bover_p_c over_p_c 0 v=v(vdd_c) - max(v(pq_c), v(pqn_c))
bover_switch_c over_switch_c 0 v=min(max(v(q_c), v(vdd_c) - v(pq_c)), max(v(qn_c), v(vdd_c) - v(pqn_c)))

.control
set num_threads=1
option seed=1
* Start from zero with uic. Every supply is at 0 V at time 0, and at ss_cold
* the operating point fails every gmin and source stepping and comes from
* ngspice's transient fallback.
tran 5n 30u 0 20n uic

* The PMOS gate chains follow vdd only above about 0.9 V, where no switch can conduct, so
* their overlap figures start once vdd is up.

* Preset every figure to a sentinel because a failed meas leaves an older value behind.
let q_a_final = -99
let qn_a_final = -99
let pq_a_final = -99
let pqn_a_final = -99
let diff_a_off_min = -99
let pdiff_a_off_min = -99
let q_a_off_max = -99
let overlap_a = -99
let overlap_p_a = -99
let overlap_switch_a = -99
let i_vdd_off = -99
let q_b_final = -99
let qn_b_final = -99
let pq_b_final = -99
let pqn_b_final = -99
let diff_b_min = -99
let pdiff_b_min = -99
let overlap_b = -99
let overlap_p_b = -99
let overlap_switch_b = -99
let q_c_final = -99
let qn_c_final = -99
let pq_c_final = -99
let pqn_c_final = -99
let diff_c_min = -99
let pdiff_c_min = -99
let overlap_c = -99
let overlap_p_c = -99
let overlap_switch_c = -99

* vdd first, vcore off until 20 us
let diff_a = v(qn_a) - v(q_a)
let pdiff_a = v(pq_a) - v(pqn_a)
meas tran q_a_final find v(q_a) at=29.9u
meas tran qn_a_final find v(qn_a) at=29.9u
meas tran pq_a_final find v(pq_a) at=29.9u
meas tran pqn_a_final find v(pqn_a) at=29.9u
meas tran diff_a_off_min min diff_a from=10u to=20u
meas tran pdiff_a_off_min min pdiff_a from=10u to=20u
meas tran q_a_off_max max v(q_a) from=0 to=20u
meas tran overlap_a max v(over_a) from=0 to=30u
meas tran overlap_p_a max v(over_p_a) from=10u to=30u
meas tran overlap_switch_a max v(over_switch_a) from=10u to=30u
meas tran i_vdd_off avg i(vvdd_a) from=19u to=20u

* vcore first, code 0
let diff_b = v(qn_b) - v(q_b)
let pdiff_b = v(pq_b) - v(pqn_b)
meas tran q_b_final find v(q_b) at=29.9u
meas tran qn_b_final find v(qn_b) at=29.9u
meas tran pq_b_final find v(pq_b) at=29.9u
meas tran pqn_b_final find v(pqn_b) at=29.9u
meas tran diff_b_min min diff_b from=15u to=30u
meas tran pdiff_b_min min pdiff_b from=15u to=30u
meas tran overlap_b max v(over_b) from=0 to=30u
meas tran overlap_p_b max v(over_p_b) from=15u to=30u
meas tran overlap_switch_b max v(over_switch_b) from=15u to=30u

* vcore first, code 1
let diff_c = v(q_c) - v(qn_c)
let pdiff_c = v(pqn_c) - v(pq_c)
meas tran q_c_final find v(q_c) at=29.9u
meas tran qn_c_final find v(qn_c) at=29.9u
meas tran pq_c_final find v(pq_c) at=29.9u
meas tran pqn_c_final find v(pqn_c) at=29.9u
meas tran diff_c_min min diff_c from=15u to=30u
meas tran pdiff_c_min min pdiff_c from=15u to=30u
meas tran overlap_c max v(over_c) from=0 to=30u
meas tran overlap_p_c max v(over_p_c) from=15u to=30u
meas tran overlap_switch_c max v(over_switch_c) from=15u to=30u

* Void the run if any figure is missing.
let missing = 0
if q_a_final = -99
  let missing = missing + 1
end
if qn_a_final = -99
  let missing = missing + 1
end
if pq_a_final = -99
  let missing = missing + 1
end
if pqn_a_final = -99
  let missing = missing + 1
end
if diff_a_off_min = -99
  let missing = missing + 1
end
if pdiff_a_off_min = -99
  let missing = missing + 1
end
if q_a_off_max = -99
  let missing = missing + 1
end
if overlap_a = -99
  let missing = missing + 1
end
if overlap_p_a = -99
  let missing = missing + 1
end
if overlap_switch_a = -99
  let missing = missing + 1
end
if i_vdd_off = -99
  let missing = missing + 1
end
if q_b_final = -99
  let missing = missing + 1
end
if qn_b_final = -99
  let missing = missing + 1
end
if pq_b_final = -99
  let missing = missing + 1
end
if pqn_b_final = -99
  let missing = missing + 1
end
if diff_b_min = -99
  let missing = missing + 1
end
if pdiff_b_min = -99
  let missing = missing + 1
end
if overlap_b = -99
  let missing = missing + 1
end
if overlap_p_b = -99
  let missing = missing + 1
end
if overlap_switch_b = -99
  let missing = missing + 1
end
if q_c_final = -99
  let missing = missing + 1
end
if qn_c_final = -99
  let missing = missing + 1
end
if pq_c_final = -99
  let missing = missing + 1
end
if pqn_c_final = -99
  let missing = missing + 1
end
if diff_c_min = -99
  let missing = missing + 1
end
if pdiff_c_min = -99
  let missing = missing + 1
end
if overlap_c = -99
  let missing = missing + 1
end
if overlap_p_c = -99
  let missing = missing + 1
end
if overlap_switch_c = -99
  let missing = missing + 1
end
if missing > 0
  echo "ERROR: $&missing measurement(s) failed"
  quit 1
end

* report
let i_vdd_off_na = -i_vdd_off*1e9
echo "vddfirst_q_final_v = $&q_a_final"
echo "vddfirst_qn_final_v = $&qn_a_final"
echo "vddfirst_pq_final_v = $&pq_a_final"
echo "vddfirst_pqn_final_v = $&pqn_a_final"
echo "vddfirst_diff_min_v = $&diff_a_off_min"
echo "vddfirst_pdiff_min_v = $&pdiff_a_off_min"
echo "vddfirst_q_max_v = $&q_a_off_max"
echo "vddfirst_overlap_v = $&overlap_a"
echo "vddfirst_overlap_p_v = $&overlap_p_a"
echo "vddfirst_overlap_switch_v = $&overlap_switch_a"
echo "vddfirst_ivdd_na = $&i_vdd_off_na"
echo "vcorefirst_d0_q_final_v = $&q_b_final"
echo "vcorefirst_d0_qn_final_v = $&qn_b_final"
echo "vcorefirst_d0_pq_final_v = $&pq_b_final"
echo "vcorefirst_d0_pqn_final_v = $&pqn_b_final"
echo "vcorefirst_d0_diff_min_v = $&diff_b_min"
echo "vcorefirst_d0_pdiff_min_v = $&pdiff_b_min"
echo "vcorefirst_d0_overlap_v = $&overlap_b"
echo "vcorefirst_d0_overlap_p_v = $&overlap_p_b"
echo "vcorefirst_d0_overlap_switch_v = $&overlap_switch_b"
echo "vcorefirst_d1_q_final_v = $&q_c_final"
echo "vcorefirst_d1_qn_final_v = $&qn_c_final"
echo "vcorefirst_d1_pq_final_v = $&pq_c_final"
echo "vcorefirst_d1_pqn_final_v = $&pqn_c_final"
echo "vcorefirst_d1_diff_min_v = $&diff_c_min"
echo "vcorefirst_d1_pdiff_min_v = $&pdiff_c_min"
echo "vcorefirst_d1_overlap_v = $&overlap_c"
echo "vcorefirst_d1_overlap_p_v = $&overlap_p_c"
echo "vcorefirst_d1_overlap_switch_v = $&overlap_switch_c"
quit 0
.endc
.end
