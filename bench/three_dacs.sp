* Three Aitstep macros in one deck
.include ../ip/aitstep.sp

* supplies and the shared reference
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}
Vref vref_source 0 1.2
Rref vref_source vref 10k

* bias inputs, one a macro
Ibias_a vdd ibias_a 10u
Rbias_a vdd ibias_a 10meg
Ibias_b vdd ibias_b 10u
Rbias_b vdd ibias_b 10meg
Ibias_c vdd ibias_c 10u
Rbias_c vdd ibias_c 10meg

* code and mode inputs, each through 2 kOhm to vcore or vss
* Macro a holds code 1, b code 32 and c code 63. Nothing in this deck sets a
* node inside a macro, as an integrator's deck would not.
Rd0_a d0_a vcore 2k
Rd1_a d1_a 0 2k
Rd2_a d2_a 0 2k
Rd3_a d3_a 0 2k
Rd4_a d4_a 0 2k
Rd5_a d5_a 0 2k
Rd0_b d0_b 0 2k
Rd1_b d1_b 0 2k
Rd2_b d2_b 0 2k
Rd3_b d3_b 0 2k
Rd4_b d4_b 0 2k
Rd5_b d5_b vcore 2k
Rd0_c d0_c vcore 2k
Rd1_c d1_c vcore 2k
Rd2_c d2_c vcore 2k
Rd3_c d3_c vcore 2k
Rd4_c d4_c vcore 2k
Rd5_c d5_c vcore 2k
Ren_a en_a vcore 2k
Roe_a oe_a vcore 2k
Ren_b en_b vcore 2k
Roe_b oe_b vcore 2k
Ren_c en_c vcore 2k
Roe_c oe_c vcore 2k

* pin loads
Cload_a vout_a 0 10p
Rload_a vout_a 0 100k
Cload_b vout_b 0 10p
Rload_b vout_b 0 100k
Cload_c vout_c 0 10p
Rload_c vout_c 0 100k

Xdac_a vdd vcore 0 d5_a d4_a d3_a d2_a d1_a d0_a en_a oe_a vref ibias_a vout_a vcmp_a aitstep
Xdac_b vdd vcore 0 d5_b d4_b d3_b d2_b d1_b d0_b en_b oe_b vref ibias_b vout_b vcmp_b aitstep
Xdac_c vdd vcore 0 d5_c d4_c d3_c d2_c d1_c d0_c en_c oe_c vref ibias_c vout_c vcmp_c aitstep

.control
option klu
op

* report each macro as its code and vout
let level_a = v(vout_a)
let level_b = v(vout_b)
let level_c = v(vout_c)
echo "dac 1 $&level_a"
echo "dac 32 $&level_b"
echo "dac 63 $&level_c"
rusage totiter
.endc

.end
