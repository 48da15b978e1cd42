* Reference follower output on the string
.include ../ip/ref_amp.sp
.include ../ip/string64.sp

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias ib 0 5u
Rbias ib 0 10meg

* enable held on
Ven en 0 {vdd}
Ven_n en_n 0 0

* reference with its source resistance
Vref ref 0 1.2
Rref ref inp 10k

* follower and its load as in the top cell
Xamp inp vtop vtop ib en en_n vdd 0 ref_amp
XCdec vtop 0 cap_cmim w=57.7u l=57.7u
XCwire vtop 0 cparasitic c=200f
Xstring vtop t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 0
+ string64

.control
set numdgt=10
op
let reference = v(ref)
let top = v(vtop)
echo "reference $&reference $&top"
.endc

.end
