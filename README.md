# Aitstep

Aitstep is a 6-bit resistor-string voltage DAC on IHP SG13G2 for a
general-purpose microcontroller. It sets comparator thresholds and drives an
output pin with k/64 of a 1.2 V reference, so one LSB is 18.75 mV and code 63
gives 1.18125 V. The bottom codes stay linear because the output follower's
PMOS input pair has its bulks on vdd. The reverse body bias raises the pair's
threshold above that of the NMOS mirror under it, so the follower's input
common mode reaches ground at every corner.

Every device is an sg13_hv MOS or a kit passive. The analog supply is 3.0 to
3.6 V, the code bits come from a 1.2 V core supply, and the junction range is
-40 to 105 C. The datasheet, with ports, operating conditions, plots and the
use of the model, is `doc/datasheet.rst`.

```
 vref --[ref_amp]--+-- vtop
         ^         |                        d5..d0 (vcore)
         +---------+                             |
                   |                     [level_shifter] x6
             [string64]  t1..t63                 | b, bn, pb, pbn 5..0 (vdd)
                   +---------------------->[tree]
                                                 +------------ vcmp
                                            [out_amp]--+-- vout
                                              ^        |
                                              +--------+
 ibias --[bias]-- ib_ref, ib_out
 en, oe (vcore) --[level_shifter] x2-- power-down and output enable
 vcore --[vcore_detect]-- resets all eight shifters while vcore is absent
```

## Results

The specification's rows, from `signoff run signoff/aitstep.toml` as
`.ci/run` ran it on 2026-12-24 on a clean clone of commit 7c8f07d, with
the output follower switched by state. Each figure is the worst over the five
locked corners, both supply ends where the row asks for them, and 30 fixed
mismatch seeds a corner where the row asks for them. The transistor rows
simulate the schematic cells with the extracted string. Every row of the
project's own is in the datasheet.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| inl_typical | at most 0.5 LSB | 0.00446 LSB | tt | schematic, extracted string |
| inl_corners | at most 0.5 LSB | 0.00809 LSB | ff_hot | schematic, extracted string |
| inl | at most 0.5 LSB | 0.0299 LSB | ss_cold, seed 4 | schematic, extracted string |
| dnl | at most 0.5 LSB | 0.0116 LSB | ff_hot, seed 28 | schematic, extracted string |
| code0 | at most 10 mV | 2.15 mV | ss_cold | schematic, extracted string |
| offset_mid | within 8 mV | -2.34 mV | ff_hot, seed 28 | schematic, extracted string |
| inl_stretch (stretch) | at most 0.25 LSB | 0.0299 LSB | ss_cold, seed 4 | schematic, extracted string |
| settle | at most 1.5 us | 0.942 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| pm_ref | at least 50 deg | 69 deg | ff_hot | schematic, extracted string |
| pm_out | at least 50 deg | 59.8 deg | ss_cold | schematic, extracted string |
| idd | at most 200 uA | 114.7 uA | tt | schematic, extracted string |
| model_inl | at most 0.1 LSB | 0.000397 LSB | tt | model against the transistors |
| sfdr (stretch) | at least 40 dBc | 51.7 dBc | tt | model |

Every row of the specification is met. That run ended SIGNOFF FAIL, not
signed off: ngspice stopped the wake bench at ff_hot with 3.6 V in the
middle of the output follower's release (a NaN in its Newton iterations;
Design review, W7), so the wake bench's rows have no figure there. Three
rows of the project's own on the follower's turn-off are missed and stand
in `signoff/pending`: `turnoff_en` (28.9 mV at ss_hot against 9.375 mV),
`turnoff_oe` (28.8 mV) and `turnoff_oe_mid` (23.4 mV at ss_cold). All six
planted faults were caught. That .ci/run took 1,723 s of wall time and
10,057 s of CPU on 8 cores, about 85 minutes on 2 cores; the string's
configuration did not run after the failure.

## Views

| View | Where |
|---|---|
| schematic | `ip/*.sp`, one subcircuit a cell, top cell `ip/aitstep.sp` |
| layout | the string, `layout/string64.tcl`, drawn by `make layout` into `build/layout/` |
| extracted | the string, `build/extracted/string64.spice`, simulated in every DAC bench |
| real-number model | `model/aitstep.sv`, parameters from block runs by `make bench BENCH=model` |

## Use

You need ngspice 45, Magic, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT`, Tcl 8.6 with tcltest, gnuplot, a Python with the klayout module
(`$PYTHON_EXE`) and the sign-off tool `signoff`. `signoff` is a tool that
this project needs and does not contain. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure
on the list in `signoff/pending`.

Sweep all 64 codes on transistors with the extracted string at the typical
corner, writing a per-code table and an INL and DNL plot to
`build/codes/tt/`:

    make codes

Run the tests, the whole sign-off of the DAC and the string, and print the
open items:

    make check
