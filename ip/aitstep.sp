* Aitstep top level

* Both followers close their feedback at this level, through vtop_fb and
* vout_fb, so that the loop benches can open either wire in aitstep_core.
.subckt aitstep vdd vcore vss d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp
Xcore vdd vcore vss d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp vtop vtop vout aitstep_core
.ends aitstep

.subckt aitstep_core vdd vcore vss d5 d4 d3 d2 d1 d0 en oe vref ibias vout vcmp
+ vtop vtop_fb vout_fb

* mode level shifters and their shared reset
* en_q and oe_q are high while on, en_qn and oe_qn are their complements.
Xdetect vcore rst vdd vss vcore_detect
Xshift_en en en_q en_qn en_pq en_pqn rst vcore vdd vss level_shifter
Xshift_oe oe oe_q oe_qn oe_pq oe_pqn rst vcore vdd vss level_shifter

* bias and reference follower
Xbias ibias ib_ref ib_out en_q oe_q vss bias
Xref vref vtop_fb vtop ib_ref en_q en_qn vdd vss ref_amp

* string and tree
Xstring vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 vss
+ string64
Xtree vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ b0 b1 b2 b3 b4 b5 bn0 bn1 bn2 bn3 bn4 bn5
+ pb0 pb1 pb2 pb3 pb4 pb5 pbn0 pbn1 pbn2 pbn3 pbn4 pbn5 vcmp vdd vss
+ tree

* code-bit level shifters
Xshift0 d0 b0 bn0 pb0 pbn0 rst vcore vdd vss level_shifter
Xshift1 d1 b1 bn1 pb1 pbn1 rst vcore vdd vss level_shifter
Xshift2 d2 b2 bn2 pb2 pbn2 rst vcore vdd vss level_shifter
Xshift3 d3 b3 bn3 pb3 pbn3 rst vcore vdd vss level_shifter
Xshift4 d4 b4 bn4 pb4 pbn4 rst vcore vdd vss level_shifter
Xshift5 d5 b5 bn5 pb5 pbn5 rst vcore vdd vss level_shifter

* output follower
* The tree output is the vcmp port, so the follower's input is vcmp.
Xout vcmp vout_fb vout ib_out en_q en_qn oe_q oe_qn vdd vss out_amp

* vtop decoupling, 5 pF
XCvtop_dec vtop vss cap_cmim w=57.7u l=57.7u

* vref filter, 1 pF
* With a source of up to 10 kOhm this is a pole near 16 MHz that takes up the
* reference follower's input kick when the string's current steps. Without it
* ngspice stopped with too small a timestep at vref in a code step at -40 C.
XCvref_filter vref vss cap_cmim w=25.8u l=25.8u

* estimated wire loads
* The drawn string brings its own tap wiring from its extraction.
XCvref vref vss cparasitic c=20f
XCvtop vtop vss cparasitic c=200f
XCvtop_fb vtop_fb vss cparasitic c=20f
XCvcmp vcmp vss cparasitic c=70f
XCvout vout vss cparasitic c=300f
XCvout_fb vout_fb vss cparasitic c=20f
XCib_ref ib_ref vss cparasitic c=50f
XCib_out ib_out vss cparasitic c=50f
XCrst rst vss cparasitic c=50f
XCen en vss cparasitic c=20f
XCen_q en_q vss cparasitic c=50f
XCen_qn en_qn vss cparasitic c=50f
XCoe oe vss cparasitic c=20f
XCoe_q oe_q vss cparasitic c=50f
XCoe_qn oe_qn vss cparasitic c=50f
XCd0 d0 vss cparasitic c=20f
XCb0 b0 vss cparasitic c=50f
XCbn0 bn0 vss cparasitic c=50f
XCpb0 pb0 vss cparasitic c=50f
XCpbn0 pbn0 vss cparasitic c=50f
XCd1 d1 vss cparasitic c=20f
XCb1 b1 vss cparasitic c=50f
XCbn1 bn1 vss cparasitic c=50f
XCpb1 pb1 vss cparasitic c=50f
XCpbn1 pbn1 vss cparasitic c=50f
XCd2 d2 vss cparasitic c=20f
XCb2 b2 vss cparasitic c=50f
XCbn2 bn2 vss cparasitic c=50f
XCpb2 pb2 vss cparasitic c=50f
XCpbn2 pbn2 vss cparasitic c=50f
XCd3 d3 vss cparasitic c=20f
XCb3 b3 vss cparasitic c=50f
XCbn3 bn3 vss cparasitic c=50f
XCpb3 pb3 vss cparasitic c=50f
XCpbn3 pbn3 vss cparasitic c=50f
XCd4 d4 vss cparasitic c=20f
XCb4 b4 vss cparasitic c=50f
XCbn4 bn4 vss cparasitic c=50f
XCpb4 pb4 vss cparasitic c=50f
XCpbn4 pbn4 vss cparasitic c=50f
XCd5 d5 vss cparasitic c=20f
XCb5 b5 vss cparasitic c=50f
XCbn5 bn5 vss cparasitic c=50f
XCpb5 pb5 vss cparasitic c=50f
XCpbn5 pbn5 vss cparasitic c=50f

.ends aitstep_core

* leaf cells
.include bias.sp
.include ref_amp.sp
.include string64.sp
.include tree.sp
.include level_shifter.sp
.include vcore_detect.sp
.include out_amp.sp
