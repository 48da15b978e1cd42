* Output follower DC transfer at the 64 tap levels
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

* The model script writes follower_levels.inc beside this deck. It holds
* Blevel, which puts tap k of the measured string on 'source' at sweep k.
Vsweep sweep 0 0
.include follower_levels.inc
Rsource source inp 32k

* follower and pin load
Xdut inp out out ib en en_n oe oe_n vdd 0 out_amp
Cpin out 0 10p
Rpin out 0 100k

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
dc vsweep 0 63 1

* sweep point, input and output, at full precision
wrdata follower.txt v(inp) v(out)
rusage totiter
.endc

.end
