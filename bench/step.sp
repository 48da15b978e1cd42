* Aitstep code steps
.include ../ip/aitstep.sp

* schedule: code 0, 63 at 2 us, 0 at 5 us, 31 at 9 us, 32 at 12 us, 31 at 15 us
.param t1=2u t2=5u t3=9u t4=12u t5=15u t_end=18u edge=1n

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* reference through 10 kOhm, bias current with its source resistance
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10meg

* code bits through 2 kOhm, bits 0 to 4 follow 0, 63, 0, 31, 32, 31
Vd0 d0_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t3} 0 {t3+edge} {vcore}
+ {t4} {vcore} {t4+edge} 0 {t5} 0 {t5+edge} {vcore})
Vd1 d1_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t3} 0 {t3+edge} {vcore}
+ {t4} {vcore} {t4+edge} 0 {t5} 0 {t5+edge} {vcore})
Vd2 d2_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t3} 0 {t3+edge} {vcore}
+ {t4} {vcore} {t4+edge} 0 {t5} 0 {t5+edge} {vcore})
Vd3 d3_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t3} 0 {t3+edge} {vcore}
+ {t4} {vcore} {t4+edge} 0 {t5} 0 {t5+edge} {vcore})
Vd4 d4_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t3} 0 {t3+edge} {vcore}
+ {t4} {vcore} {t4+edge} 0 {t5} 0 {t5+edge} {vcore})
* bit 5 follows 0, 63, 0, 31, 32, 31
Vd5 d5_source 0 pwl(0 0 {t1} 0 {t1+edge} {vcore} {t2} {vcore} {t2+edge} 0 {t4} 0 {t4+edge} {vcore}
+ {t5} {vcore} {t5+edge} 0)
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
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vout) v(xdut.vtop) v(vdd)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
+ v(xdut.xcore.bn0) v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3) v(xdut.xcore.bn4) v(xdut.xcore.bn5)
tran 2n 18u 0 5n
wrdata step.txt v(vout) v(xdut.vtop) v(vdd)
+ v(xdut.xcore.b0) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4) v(xdut.xcore.b5)
+ v(xdut.xcore.bn0) v(xdut.xcore.bn1) v(xdut.xcore.bn2) v(xdut.xcore.bn3) v(xdut.xcore.bn4) v(xdut.xcore.bn5)

* Print the schedule for the measurement script: time, from code, to code
echo "edge 2e-06 0 63 5e-06"
echo "edge 5e-06 63 0 9e-06"
echo "edge 1.2e-05 31 32 1.5e-05"
echo "edge 1.5e-05 32 31 1.8e-05"
.endc

.end
