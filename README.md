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
-40 to 105 C.

```
 vref --[ref_amp]--+-- vtop
         ^         |                        d5..d0 (vcore)
         +---------+                             |
                   |                     [level_shifter] x6
             [string64]  t1..t63                 | b, bn, pb, pbn 5..0 (vdd)
                   +---------------------->[tree]
                                                 | vsel
                                            [out_amp]--+-- vout
                                              ^        |
                                              +--------+
 ibias --[bias]-- ib_ref, ib_out
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vcore | supply | 1.08 to 1.32 V | supply of the code-bit inverters |
| vss | ground | | ground and substrate |
| d5 .. d0 | input | vcore | code, d5 is the MSB |
| vref | input | 1.2 V | reference, high impedance |
| ibias | input | | 10 uA sunk into the pin |
| vout | output | vdd | DAC output, 0 to 1.18 V, for 10 pF parallel 100 kOhm |

## Cells

Each cell is a hand-written SPICE subcircuit in `ip/`. The top cell
`aitstep` (in `ip/aitstep.sp`) wraps `aitstep_core`, which brings both
follower feedback wires out so that the loop benches can open them, and
carries the estimated wire loads of everything but the string as the kit's
cparasitic elements.

| Cell | Function |
|---|---|
| bias | NMOS mirror, 10 uA in, 5 uA to each follower |
| ref_amp | two-stage Miller follower for vtop, 40 uA output source, 5 pF decoupling on vtop in the top cell |
| string64 | 64 rppd units of 2 kOhm (2 um by 15.2 um), drawn |
| tree | six-level binary tree, NMOS switches for taps 0 to 31, transmission gates above, 0.5 um switches at the two levels nearest the taps |
| level_shifter | vcore to vdd latch with break-before-make outputs for the NMOS (b, bn) and PMOS (pb, pbn) switch gates and a code-0 state while vcore is absent |
| out_amp | two-stage Miller follower, input pair bulks on vdd, slew set by the first stage, 40 uA output source into a weak-inversion output NMOS, and a clamp that stops the first stage at code 0 |

## Views

| View | Where | State |
|---|---|---|
| schematic | `ip/*.sp` | every cell |
| layout | `layout/string64.tcl`, drawn by `make layout` into `build/layout/` | the string only, clean in DRC and LVS |
| extracted | `build/extracted/string64.spice`, written by the sign-off | the string, simulated in every DAC bench |
| real-number model | | not built yet |

![The drawn string: 64 units in one row between dummy rows, equal-length links above and below](doc/img/string64.png)

The string stands in one row in common-centroid order: units 2j-1 and 2j
sit at columns mirrored about the centre. Every link between two units is
2 um wide, 167.8 um long and has 16 via2 cuts at each corner, so the links
add no tap error. The layout script writes the length, squares and cuts of
every link to `build/layout/string64.links`.

## Results

The figures below come from `signoff run signoff/aitstep.toml` and
`signoff run signoff/string64.toml` of 2026-12-23. The DAC benches simulate
the schematic of bias, ref_amp, tree, level_shifter and out_amp with the
extracted string; the string's own rows judge the extracted string alone.
Each figure is the worst over the locked corners tt, ss_cold, ss_hot,
ff_hot and sf_hot, over both supply ends where the row asks for them, and
over 30 fixed-seed mismatch samples a corner where the row asks for them.
The DAC configuration ended SIGNOFF OPEN with only `model_inl` open, and
the string's SIGNOFF PASS.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| inl_typical | at most 0.5 LSB | 0.0045 LSB | tt | schematic, extracted string |
| inl_corners | at most 0.5 LSB | 0.0081 LSB | ff_hot | schematic, extracted string |
| inl | at most 0.5 LSB | 0.037 LSB | ss_cold, sample 16 | schematic, extracted string |
| dnl | at most 0.5 LSB | 0.012 LSB | ff_hot, sample 30 | schematic, extracted string |
| code0 | at most 10 mV | 2.52 mV | ff_hot | schematic, extracted string |
| offset_mid | -8 to 8 mV | -1.98 mV | ff_hot, sample 9 | schematic, extracted string |
| inl_stretch (stretch) | at most 0.25 LSB | 0.037 LSB | ss_cold, sample 16 | schematic, extracted string |
| settle | at most 1.5 us | 0.955 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| pm_ref | at least 50 deg | 68.9 deg | ff_hot | schematic, extracted string |
| pm_out | at least 50 deg | 73.6 deg | ff_hot | schematic, extracted string |
| idd | at most 200 uA | 114.9 uA | tt | schematic, extracted string |
| model_inl | at most 0.1 LSB | not measured, no model yet | | open |
| sfdr (stretch) | at least 40 dBc | not measured, no model yet | | open |
| settle_0_1 (own) | at most 1.5 us | 0.708 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| settle_1_0 (own) | at most 1.5 us | 0.234 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| settle_63_0 (own) | at most 1.5 us | 1.074 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| overshoot_0_63 (own) | at most 37.5 mV | 11.2 mV | ff_hot, vdd 3.0 V | schematic, extracted string |
| overshoot_0_31 (own) | at most 37.5 mV | 0.011 mV | ff_hot, vdd 3.6 V | schematic, extracted string |
| glitch_31_32 (own) | at most 9.375 mV | 4.88 mV | ss_hot, vdd 3.6 V | schematic, extracted string |
| glitch_32_31 (own) | at most 9.375 mV | 1.03 mV | ss_hot, vdd 3.6 V | schematic, extracted string |
| vtop_recovery (own) | at most 0.45 us | 0.246 us | ss_hot, vdd 3.0 V | schematic, extracted string |
| break_before_make (own) | at most 0.5 of vdd | 0.0025 | ff_hot, vdd 3.6 V | schematic, extracted string |
| idd_corners (own) | at most 200 uA | 115.9 uA | ff_hot | schematic, extracted string |
| powerup_vout (own) | at most 10 mV | 2.57 mV | ff_hot | schematic, extracted string |
| powerup_tree (own) | at most 0.5 of vdd | 1.1e-05 | ss_hot | schematic, extracted string |
| floor (own) | at most 3 mV | 2.52 mV | ff_hot | schematic |
| pair_saturation (own) | at least 0 mV | 311 mV | sf_hot | schematic |
| settle_block_0_1 (own) | at most 1.5 us | 0.899 us | ss_hot, sample 22 | schematic |
| clamp_leak (own) | at most 50 nA | 0.064 nA | ff_hot, sample 27 | schematic |
| out_amp_headroom (own) | at least 100 mV | 186 mV | ff_hot | schematic |
| ref_amp_headroom (own) | at least 100 mV | 358 mV | ff_hot | schematic |
| shifter_rise, shifter_rise_n (own) | at most 50 ns | 10.7, 11.4 ns | ss_hot | schematic |
| shifter_fall_p, shifter_fall_pn (own) | at most 50 ns | 10.7, 11.3 ns | ss_hot | schematic |
| shifter_turnoff (own) | at most 5 ns | 2.94 ns | ss_hot | schematic |
| shifter_overlap, shifter_overlap_p, shifter_overlap_switch (own) | at most 1.5 V | 23 uV, 2 uV, 23 uV | ff_hot | schematic |
| powerup_code0, powerup_code0_p (own) | at least 2.7 V | 3.00 V | ss_hot | schematic |
| tap_error (string) | at most 0.11 LSB | 0.028 LSB | ss_hot, sample 25 | extracted |
| link_error (string) | at most 0.02 LSB | 6e-14 LSB | | layout geometry |

The four planted faults were caught in the same runs: `small_miller_cap` by
`pm_out` (6.3 deg at ss_cold), `swapped_taps` by `inl_typical` (1.00 LSB at
tt), `narrow_pull_downs` by `shifter_turnoff` (7.87 ns at ss_hot) and the
layout fault `shorted_tap` by LVS. One transfer run takes 13.9 s of CPU at tt
(`time signoff sim signoff/aitstep.toml transfer --corner tt --samples 0`),
and `.ci/run` on a fresh clone took 505 s of wall time and 3,180 s of CPU on
8 cores.

The INL and DNL of all 64 codes at tt, with the extracted string, from
`make codes` (the plot is written by `scripts/plot_codes.tcl` and copied to
`doc/img/` by `make images`):

![INL and DNL at tt, extracted string](doc/img/inl_dnl_tt.png)

`signoff/pending` lists every row that is missed and every part of the
specification that is not built yet: the real-number model with its row and
its planted fault, the error budget and the datasheet.

## Use

You need ngspice 45, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6
with tcltest, gnuplot, a Python with the klayout module (`$PYTHON_EXE`) and
the sign-off tool `signoff`. `signoff` is a tool that this project needs and
does not contain. Only a run whose last line reads SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has every failure on the list in
`signoff/pending`.

Sweep all 64 codes on transistors with the extracted string at the typical
corner, writing a per-code table and an INL and DNL plot to
`build/codes/tt/`:

    make codes

Run the measurement tests, the whole sign-off of the DAC and the string, and
print the open items:

    make check

| Command | Does |
|---|---|
| `make layout` | draws the string into `build/layout/` |
| `make codes CORNER=ss_hot` | sweeps another locked corner |
| `make bench BENCH=step CORNER=ss_hot` | runs one bench at one corner with its post script |
| `make test` | runs the measurement tests alone |
| `make crossings` | runs each block's shortest bench at the crossings outside CI |
| `make offset300` | runs the mid-code offset over 300 seeds at tt outside CI |
| `make images` | renders the pictures in `doc/img/` again |

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | cells and the top level |
| layout/ | the string's layout script and the GDS fixes and picture scripts it needs |
| bench/ | ngspice testbenches, one deck a bench, and the shared fixture |
| scripts/ | Tcl measurement scripts, the standalone deck runner and the plot |
| signoff/ | sign-off configurations, the locked limits and the open items |
| tests/ | measurement tests, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| doc/ | design review, design notes, crossings, the 300-seed offset run, pictures |
