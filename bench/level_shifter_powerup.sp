* Level shifter power-up testbench
.include ../ip/level_shifter.sp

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
xls_a d_a q_a qn_a vcore_a vdd_a 0 level_shifter
xls_b d_b q_b qn_b vcore_b vdd_b 0 level_shifter
xls_c d_c q_c qn_c vcore_c vdd_c 0 level_shifter

* tree level loads
vtap tap 0 0.6
xn_q_a tap q_a tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_q_a tap q_a tap vdd_a sg13_hv_pmos w=16u l=0.4u ng=16
xc_q_a q_a 0 cap_cmim w=5.7u l=5.7u
xn_qn_a tap qn_a tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_qn_a tap qn_a tap vdd_a sg13_hv_pmos w=16u l=0.4u ng=16
xc_qn_a qn_a 0 cap_cmim w=5.7u l=5.7u
xn_q_b tap q_b tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_q_b tap q_b tap vdd_b sg13_hv_pmos w=16u l=0.4u ng=16
xc_q_b q_b 0 cap_cmim w=5.7u l=5.7u
xn_qn_b tap qn_b tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_qn_b tap qn_b tap vdd_b sg13_hv_pmos w=16u l=0.4u ng=16
xc_qn_b qn_b 0 cap_cmim w=5.7u l=5.7u
xn_q_c tap q_c tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_q_c tap q_c tap vdd_c sg13_hv_pmos w=16u l=0.4u ng=16
xc_q_c q_c 0 cap_cmim w=5.7u l=5.7u
xn_qn_c tap qn_c tap 0 sg13_hv_nmos w=32u l=0.45u ng=32
xp_qn_c tap qn_c tap vdd_c sg13_hv_pmos w=16u l=0.4u ng=16
xc_qn_c qn_c 0 cap_cmim w=5.7u l=5.7u

* lower of the two outputs
bover_a over_a 0 v=min(v(q_a), v(qn_a))
bover_b over_b 0 v=min(v(q_b), v(qn_b))
bover_c over_c 0 v=min(v(q_c), v(qn_c))

.control
set num_threads=1
option seed=1
tran 5n 30u 0 20n

* Preset every figure to a sentinel because a failed meas leaves an older value behind.
let q_a_final = -99
let qn_a_final = -99
let diff_a_off_min = -99
let q_a_off_max = -99
let overlap_a = -99
let i_vdd_off = -99
let q_b_final = -99
let qn_b_final = -99
let diff_b_min = -99
let overlap_b = -99
let q_c_final = -99
let qn_c_final = -99
let diff_c_min = -99
let overlap_c = -99

* vdd first, vcore off until 20 us
let diff_a = v(qn_a) - v(q_a)
meas tran q_a_final find v(q_a) at=29.9u
meas tran qn_a_final find v(qn_a) at=29.9u
meas tran diff_a_off_min min diff_a from=10u to=20u
meas tran q_a_off_max max v(q_a) from=0 to=20u
meas tran overlap_a max v(over_a) from=0 to=30u
meas tran i_vdd_off avg i(vvdd_a) from=19u to=20u

* vcore first, code 0
let diff_b = v(qn_b) - v(q_b)
meas tran q_b_final find v(q_b) at=29.9u
meas tran qn_b_final find v(qn_b) at=29.9u
meas tran diff_b_min min diff_b from=15u to=30u
meas tran overlap_b max v(over_b) from=0 to=30u

* vcore first, code 1
let diff_c = v(q_c) - v(qn_c)
meas tran q_c_final find v(q_c) at=29.9u
meas tran qn_c_final find v(qn_c) at=29.9u
meas tran diff_c_min min diff_c from=15u to=30u
meas tran overlap_c max v(over_c) from=0 to=30u

* Void the run if any figure is missing.
let missing = 0
if q_a_final = -99
  let missing = missing + 1
end
if qn_a_final = -99
  let missing = missing + 1
end
if diff_a_off_min = -99
  let missing = missing + 1
end
if q_a_off_max = -99
  let missing = missing + 1
end
if overlap_a = -99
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
if diff_b_min = -99
  let missing = missing + 1
end
if overlap_b = -99
  let missing = missing + 1
end
if q_c_final = -99
  let missing = missing + 1
end
if qn_c_final = -99
  let missing = missing + 1
end
if diff_c_min = -99
  let missing = missing + 1
end
if overlap_c = -99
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
echo "vddfirst_diff_min_v = $&diff_a_off_min"
echo "vddfirst_q_max_v = $&q_a_off_max"
echo "vddfirst_overlap_v = $&overlap_a"
echo "vddfirst_ivdd_na = $&i_vdd_off_na"
echo "vcorefirst_d0_q_final_v = $&q_b_final"
echo "vcorefirst_d0_qn_final_v = $&qn_b_final"
echo "vcorefirst_d0_diff_min_v = $&diff_b_min"
echo "vcorefirst_d0_overlap_v = $&overlap_b"
echo "vcorefirst_d1_q_final_v = $&q_c_final"
echo "vcorefirst_d1_qn_final_v = $&qn_c_final"
echo "vcorefirst_d1_diff_min_v = $&diff_c_min"
echo "vcorefirst_d1_overlap_v = $&overlap_c"
quit 0
.endc
.end
