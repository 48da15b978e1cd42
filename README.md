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
`.ci/run` ran it on 2026-12-24 on a clean clone of commit d01a5f6, written
by `scripts/results_table.tcl` from that run's report. Each figure is the
worst over the five locked corners, both supply ends where the row asks for
them, and 30 fixed mismatch seeds a corner where the row asks for them. The
Source column says what was simulated. Every row of the project's own is in
the datasheet's table from the same run.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| inl_typical | INL, typical corner, nominal devices | at most 0.5 LSB | 0.004455 LSB | tt | schematic, extracted string | met |
| inl_corners | INL, every corner, nominal devices | at most 0.5 LSB | 0.008088 LSB | ff_hot | schematic, extracted string | met |
| inl | INL, every corner and mismatch sample | at most 0.5 LSB | 0.02989 LSB | ss_cold, seed 4 | schematic, extracted string | met |
| dnl | DNL, every corner and mismatch sample | at most 0.5 LSB | 0.01158 LSB | ff_hot, seed 28 | schematic, extracted string | met |
| code0 | output at code 0 | at most 10 mV | 2.155 mV | ss_cold | schematic, extracted string | met |
| offset_mid | mid-code offset, untrimmed | at least -8, at most 8 mV | -2.342 mV | ff_hot, seed 28 | schematic, extracted string | met |
| settle | settling of a code 0 to 63 step to 0.5 LSB | at most 1.5 us | 0.9422 us | ss_hot, vdd 3.0 V | schematic, extracted string | met |
| pm_ref | reference follower phase margin | at least 50 deg | 68.97 deg | ff_hot | schematic, extracted string | met |
| pm_out | output follower phase margin | at least 50 deg | 59.77 deg | ss_cold | schematic, extracted string | met |
| idd | supply current at code 63 | at most 200 uA | 114.6 uA | tt | schematic, extracted string | met |
| model_inl | model INL against transistors, worst code | at most 0.1 LSB | 0.0003079 LSB | tt | model | met |
| inl_stretch (stretch) | INL stretch goal, every corner and mismatch sample | at most 0.25 LSB | 0.02989 LSB | ss_cold, seed 4 | schematic, extracted string | met |
| sfdr (stretch) | SFDR of a 10 kHz sine, on the model | at least 40 dBc | 51.72 dBc | tt | model | met |

Every row of the specification is met. The DAC's configuration ended
SIGNOFF OPEN, not signed off, and the string's SIGNOFF PASS. Three rows of
the project's own on the output follower's turn-off are missed and stand in
`signoff/pending`: `turnoff_en` (28.97 mV at ss_hot, vdd 3.0 V, against
9.375 mV), `turnoff_oe` (28.88 mV) and `turnoff_oe_mid` (23.3 mV at
ss_cold). The bench of vcore resting below its range and its planted fault
are not built yet and stand there too. All seven planted faults were
caught. That .ci/run took 1,638 s of wall time and 10,131 s of CPU on 8
cores, about 85 minutes on 2 cores. Every bench runs ngspice at trtol 2
(Design review, W7).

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
