* Level shifter sleep testbench
.include ../ip/level_shifter.sp
.include ../ip/vcore_detect.sp

* The detector and the load PMOS wells have supplies of their own, so that the detector's
* standing current can be read and the tree's well leakage is not counted as the shifter's.

* supplies: vcore and d first, vdd from 5 us, vcore and d down over 1 us at 30 us
vvdd vdd 0 pwl(0 0 5u 0 15u {vdd})
vvcore vcore 0 pwl(0 0 1u {vcore} 30u {vcore} 31u 0)
vvdd_det vdd_det 0 pwl(0 0 5u 0 15u {vdd})
vvcore_det vcore_det 0 pwl(0 0 1u {vcore} 30u {vcore} 31u 0)
vvdd_load vdd_load 0 pwl(0 0 5u 0 15u {vdd})

* code bit from the host register, through 2 kOhm
vd dsrc 0 pwl(0 0 1u {vcore} 30u {vcore} 31u 0)
rd dsrc d 2k

xls d q qn pq pqn rst vcore vdd 0 level_shifter

* detector, with the reset gates of seven more shifters and the rst wire
xdet vcore_det rst vdd_det 0 vcore_detect
xrst_load1 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load2 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load3 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load4 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load5 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load6 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_load7 0 rst 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcrst rst 0 cparasitic c=50f

* level-0 loads
vtap tap 0 0.6
vtap_p tap_p 0 0.9
xnq tap q tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xcq q 0 cap_cmim w=5.7u l=5.7u
xnqn tap qn tap 0 sg13_hv_nmos w=16u l=0.45u ng=32
xcqn qn 0 cap_cmim w=5.7u l=5.7u
xppq tap_p pq tap_p vdd_load sg13_hv_pmos w=8u l=0.4u ng=16
xcpq pq 0 cap_cmim w=5.7u l=5.7u
xppqn tap_p pqn tap_p vdd_load sg13_hv_pmos w=8u l=0.4u ng=16
xcpqn pqn 0 cap_cmim w=5.7u l=5.7u

* The taps start at their levels under uic. Started at 0 V, they would step
* at the first time point and kick q and qn through the load gates by 60 to 80 mV.
.ic v(tap)=0.6 v(tap_p)=0.9

.control
set num_threads=1
option seed=1
* Start from zero with uic. Every supply is at 0 V at time 0, and at ss_cold
* the operating point fails every gmin and source stepping and comes from
* ngspice's transient fallback.
tran 5n 50u 0 20n uic

* Preset every figure to a sentinel because a failed meas leaves an older value behind.
let vdd_v = v(vdd)[length(v(vdd)) - 1]
let q_awake = -99
let qn_awake = -99
let pq_awake = -99
let pqn_awake = -99
let rst_awake_max = -99
let i_det_vdd = -99
let i_det_vcore = -99
let i_awake_vdd = -99
let i_awake_vcore = -99
let t_rst = -99
let t_q = -99
let t_qn = -99
let t_pq = -99
let t_pqn = -99
let q_end = -99
let qn_end = -99
let pq_end = -99
let pqn_end = -99
let i_sleep_vdd = -99
let i_sleep_vcore = -99
let i_sleep_det_vdd = -99
let i_sleep_det_vcore = -99

* code 1 held and reset off before vcore falls
meas tran q_awake find v(q) at=29.9u
meas tran qn_awake find v(qn) at=29.9u
meas tran pq_awake find v(pq) at=29.9u
meas tran pqn_awake find v(pqn) at=29.9u
meas tran rst_awake_max max v(rst) from=20u to=30u

* standing current with vcore present
meas tran i_det_vdd avg i(vvdd_det) from=25u to=30u
meas tran i_det_vcore avg i(vvcore_det) from=25u to=30u
meas tran i_awake_vdd avg i(vvdd) from=25u to=30u
meas tran i_awake_vcore avg i(vvcore) from=25u to=30u

* reset and each output reaching code 0 after vcore starts to fall
meas tran t_rst when v(rst)=0.9*vdd_v rise=1 from=30u
meas tran t_q when v(q)=0.1*vdd_v fall=1 from=30u
meas tran t_qn when v(qn)=0.9*vdd_v rise=1 from=30u
meas tran t_pq when v(pq)=0.9*vdd_v rise=1 from=30u
meas tran t_pqn when v(pqn)=0.1*vdd_v fall=1 from=30u
meas tran q_end find v(q) at=49.9u
meas tran qn_end find v(qn) at=49.9u
meas tran pq_end find v(pq) at=49.9u
meas tran pqn_end find v(pqn) at=49.9u

* supply current over the last 2 us before 20 us after vcore started to fall
meas tran i_sleep_vdd avg i(vvdd) from=48u to=50u
meas tran i_sleep_vcore avg i(vvcore) from=48u to=50u
meas tran i_sleep_det_vdd avg i(vvdd_det) from=48u to=50u
meas tran i_sleep_det_vcore avg i(vvcore_det) from=48u to=50u

* Void the run if any figure is missing.
let missing = 0
if q_awake = -99
  let missing = missing + 1
end
if qn_awake = -99
  let missing = missing + 1
end
if pq_awake = -99
  let missing = missing + 1
end
if pqn_awake = -99
  let missing = missing + 1
end
if rst_awake_max = -99
  let missing = missing + 1
end
if i_det_vdd = -99
  let missing = missing + 1
end
if i_det_vcore = -99
  let missing = missing + 1
end
if i_awake_vdd = -99
  let missing = missing + 1
end
if i_awake_vcore = -99
  let missing = missing + 1
end
if t_rst = -99
  let missing = missing + 1
end
if t_q = -99
  let missing = missing + 1
end
if t_qn = -99
  let missing = missing + 1
end
if t_pq = -99
  let missing = missing + 1
end
if t_pqn = -99
  let missing = missing + 1
end
if q_end = -99
  let missing = missing + 1
end
if qn_end = -99
  let missing = missing + 1
end
if pq_end = -99
  let missing = missing + 1
end
if pqn_end = -99
  let missing = missing + 1
end
if i_sleep_vdd = -99
  let missing = missing + 1
end
if i_sleep_vcore = -99
  let missing = missing + 1
end
if i_sleep_det_vdd = -99
  let missing = missing + 1
end
if i_sleep_det_vcore = -99
  let missing = missing + 1
end
if missing > 0
  echo "ERROR: $&missing measurement(s) failed"
  quit 1
end

* Void the run unless the latch held code 1 with the reset off before vcore fell.
if q_awake < 0.9*vdd_v
  echo "ERROR: q at $&q_awake V before vcore fell, code 1 not held"
  quit 1
end
if qn_awake > 0.1*vdd_v
  echo "ERROR: qn at $&qn_awake V before vcore fell, code 1 not held"
  quit 1
end
if pq_awake > 0.1*vdd_v
  echo "ERROR: pq at $&pq_awake V before vcore fell, code 1 not held"
  quit 1
end
if pqn_awake < 0.9*vdd_v
  echo "ERROR: pqn at $&pqn_awake V before vcore fell, code 1 not held"
  quit 1
end
if rst_awake_max > 0.1*vdd_v
  echo "ERROR: rst rose to $&rst_awake_max V with vcore present"
  quit 1
end

* Void the run if the outputs left code 0 again before the end.
if q_end > 0.1*vdd_v
  echo "ERROR: q back at $&q_end V at the end"
  quit 1
end
if qn_end < 0.9*vdd_v
  echo "ERROR: qn back at $&qn_end V at the end"
  quit 1
end
if pq_end < 0.9*vdd_v
  echo "ERROR: pq back at $&pq_end V at the end"
  quit 1
end
if pqn_end > 0.1*vdd_v
  echo "ERROR: pqn back at $&pqn_end V at the end"
  quit 1
end

* report
let detector_idd_na = -(i_det_vdd + i_det_vcore)*1e9
let awake_idd_na = -(i_awake_vdd + i_awake_vcore + i_det_vdd + i_det_vcore)*1e9
let sleep_rst_us = (t_rst - 30e-6)*1e6
let sleep_code0_us = (max(max(t_q, t_qn), max(t_pq, t_pqn)) - 30e-6)*1e6
let sleep_idd_na = -(i_sleep_vdd + i_sleep_vcore + i_sleep_det_vdd + i_sleep_det_vcore)*1e9
let sleep_detector_idd_na = -(i_sleep_det_vdd + i_sleep_det_vcore)*1e9
echo "detector_idd_na = $&detector_idd_na"
echo "awake_idd_na = $&awake_idd_na"
echo "sleep_rst_us = $&sleep_rst_us"
echo "sleep_code0_us = $&sleep_code0_us"
echo "sleep_idd_na = $&sleep_idd_na"
echo "sleep_detector_idd_na = $&sleep_detector_idd_na"
quit 0
.endc
.end
