* Output follower steps for the model
.include ../ip/out_amp.sp

* supply and bias sink
Vvdd vdd 0 {vdd}
Ibias ib 0 5u
Rbias ib 0 10meg

* follower on
Ven en 0 {vdd}
Ven_n en_n 0 0
Voe oe 0 {vdd}
Voe_n oe_n 0 0

* tap source, 40 kOhm as in the out_amp step bench, follower and pin load
Vin source 0 dc 0 pwl(0 0 100n 0 101n 18.75m)
Rsource source inp 40k
Xdut inp out out ib en en_n oe oe_n vdd 0 out_amp
Cpin out 0 10p
Rpin out 0 100k

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(out)

* leave code 0 for code 1, from the settled code-0 operating point
tran 1n 10.1u 0 2n
wrdata step_0_1.txt v(out)

* back to code 0 from the settled code 1
alter @vin[pwl] = [ 0 18.75m 100n 18.75m 101n 0 ]
tran 1n 10.1u 0 2n
wrdata step_1_0.txt v(out)

* one LSB in each region of the model: codes 2 to 3, 16 to 17, 48 to 49
alter @vin[pwl] = [ 0 37.5m 100n 37.5m 101n 56.25m ]
tran 1n 4.1u 0 2n
wrdata step_2_3.txt v(out)
alter @vin[pwl] = [ 0 0.3 100n 0.3 101n 0.31875 ]
tran 1n 4.1u 0 2n
wrdata step_16_17.txt v(out)
alter @vin[pwl] = [ 0 0.9 100n 0.9 101n 0.91875 ]
tran 1n 4.1u 0 2n
wrdata step_48_49.txt v(out)

* full scale up from code 0 and back
alter @vin[pwl] = [ 0 0 100n 0 101n 1.18125 ]
tran 1n 10.1u 0 2n
wrdata step_0_63.txt v(out)
alter @vin[pwl] = [ 0 1.18125 100n 1.18125 101n 0 ]
tran 1n 10.1u 0 2n
wrdata step_63_0.txt v(out)
rusage totiter
.endc

.end
