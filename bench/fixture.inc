* Aitstep testbench fixture

* supplies
Vvdd vdd 0 {vdd}
Vvcore vcore 0 {vcore}

* reference through 10 kOhm, bias current from vdd with its source resistance
Vref vref_source 0 1.2
Rref vref_source vref 10k
Ibias vdd ibias 10u
Rbias vdd ibias 10meg

* code bits from d0_source .. d5_source through 2 kOhm
Rd0 d0_source d0 2k
Rd1 d1_source d1 2k
Rd2 d2_source d2 2k
Rd3 d3_source d3 2k
Rd4 d4_source d4 2k
Rd5 d5_source d5 2k

* en and oe held at 1 through 2 kOhm, as the code bits
Ven en_source 0 {vcore}
Voe oe_source 0 {vcore}
Ren en_source en 2k
Roe oe_source oe 2k

* pin load
Cload vout 0 10p
Rload vout 0 100k
