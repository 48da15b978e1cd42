* Aitstep reference follower loop gain
.include ../ip/aitstep.sp
.include fixture.inc

* code 63, so that the whole string hangs on the loop through the tree
Vd0 d0_source 0 {vcore}
Vd1 d1_source 0 {vcore}
Vd2 d2_source 0 {vcore}
Vd3 d3_source 0 {vcore}
Vd4 d4_source 0 {vcore}
Vd5 d5_source 0 {vcore}

* Tian probe in the feedback wire from vtop to the inverting input
Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp vtop vtop_fb vout aitstep_core

Vprobe vtop_fb vtop dc 0 ac 0
Iprobe 0 vtop_fb dc 0 ac 0

.control
option klu
set wr_singlescale
set wr_vecnames
op

* inject voltage, then current
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 40 1k 1G
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1k 1G

* combine the two runs into the loop gain, positive at low frequency
let voltage_first = ac1.v(vtop_fb)
let current_first = ac1.i(vprobe)
let voltage_second = ac2.v(vtop_fb)
let current_second = ac2.i(vprobe)
let loop = -1/(1-1/(2*(current_first*voltage_second-voltage_first*current_second)+voltage_first+current_second))
wrdata loop_ref loop
echo "loop ref loop_ref 40"
.endc

.end
