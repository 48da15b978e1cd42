* Aitstep code change 31 to 32 and back with a late top bit
.include ../ip/aitstep.sp
.include fixture.inc

* code bits with 20 ns edges, d5 20 ns behind the others
* Code 31 to 32 at 1 us passes through code 0, and 32 to 31 at 3.5 us
* passes through code 63, as a host register with skewed bit lines gives.
Vd0 d0_source 0 pwl(0 {vcore} 1u {vcore} 1.02u 0 3.5u 0 3.52u {vcore})
Vd1 d1_source 0 pwl(0 {vcore} 1u {vcore} 1.02u 0 3.5u 0 3.52u {vcore})
Vd2 d2_source 0 pwl(0 {vcore} 1u {vcore} 1.02u 0 3.5u 0 3.52u {vcore})
Vd3 d3_source 0 pwl(0 {vcore} 1u {vcore} 1.02u 0 3.5u 0 3.52u {vcore})
Vd4 d4_source 0 pwl(0 {vcore} 1u {vcore} 1.02u 0 3.5u 0 3.52u {vcore})
Vd5 d5_source 0 pwl(0 0 1.02u 0 1.04u {vcore} 3.52u {vcore} 3.54u 0)

* comparator on vcmp
Ccmp vcmp 0 0.5p

Xdut vdd vcore 0 d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp aitstep

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout) v(xdut.vtop) v(vcmp)
tran 2n 6u 0 5n
wrdata skewed_step.txt v(vout) v(xdut.vtop) v(vcmp)

* each change as its first edge, codes and end of window
echo "edge 1e-6 31 32 3.5e-6"
echo "edge 3.5e-6 32 31 6e-6"
rusage totiter
.endc

.end
