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
carries the estimated wire loads as the kit's cparasitic elements.

| Cell | Function |
|---|---|
| bias | NMOS mirror, 10 uA in, 5 uA to each follower |
| ref_amp | two-stage Miller follower for vtop, 40 uA output source, 5 pF decoupling on vtop in the top cell |
| string64 | 64 rppd units of 2 kOhm (2 um by 15.2 um) |
| tree | six-level binary tree, NMOS switches for taps 0 to 31, transmission gates above, 0.5 um switches at the two levels nearest the taps |
| level_shifter | vcore to vdd latch with break-before-make outputs for the NMOS (b, bn) and PMOS (pb, pbn) switch gates and a code-0 state while vcore is absent |
| out_amp | two-stage Miller follower, input pair bulks on vdd, 40 uA output source |

## Results

Every figure below comes from one run, `signoff run signoff/aitstep.toml` of
2026-12-22, on the schematic of every cell (nothing is drawn or extracted
yet). Each is the worst over the locked corners tt, ss_cold, ss_hot, ff_hot
and sf_hot, and over 30 fixed-seed mismatch samples a corner where the row
asks for them. That run ended SIGNOFF FAIL because `pair_saturation` was not
yet on the open list; it now stands in `signoff/pending` with `model_inl`.
Then `.ci/run` on a fresh clone, whose only cell change since was a comment,
ended SIGNOFF OPEN in 1672 s of wall time on 8 cores, with the same
`pair_saturation` figure, and a second `.ci/run` after a script change
outside CI's path ended the same way in 1801 s.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| inl_typical | at most 0.5 LSB | 0.0065 LSB | tt | schematic |
| inl_corners | at most 0.5 LSB | 0.0124 LSB | ff_hot | schematic |
| inl | at most 0.5 LSB | 0.0424 LSB | ff_hot, sample 4 | schematic |
| dnl | at most 0.5 LSB | 0.0120 LSB | ff_hot, sample 16 | schematic |
| code0 | at most 10 mV | 2.81 mV | sf_hot | schematic |
| offset_mid | -8 to 8 mV | -3.40 mV | ff_hot, sample 12 | schematic |
| inl_stretch (stretch) | at most 0.25 LSB | 0.0424 LSB | ff_hot, sample 4 | schematic |
| settle | at most 1.5 us | 0.959 us | ss_hot, vdd 3.6 V | schematic |
| pm_ref | at least 50 deg | 67.9 deg | ff_hot | schematic |
| pm_out | at least 50 deg | 63.8 deg | ff_hot | schematic |
| idd | at most 200 uA | 88.8 uA | tt | schematic |
| model_inl | at most 0.1 LSB | not measured, no model yet | | open |
| sfdr (stretch) | at least 40 dBc | not measured, no model yet | | open |
| floor (own) | at most 3 mV | 2.82 mV | sf_hot | schematic |
| pair_saturation (own) | at least 0 mV | -11.8 mV, missed | sf_hot | schematic, open |
| vtop_recovery (own) | at most 0.45 us | 0.191 us | ss_hot | schematic |
| shifter_rise (own) | at most 50 ns | 15.2 ns | ss_hot | schematic |
| shifter_rise_n (own) | at most 50 ns | 16.4 ns | ss_hot | schematic |
| shifter_overlap (own) | at most 1.5 V | 28 uV | ff_hot | schematic |
| powerup_code0 (own) | at least 2.7 V | 3.00 V | ss_hot | schematic |
| break_before_make (own) | at most 0.5 of vdd | 0.0022 | ff_hot | schematic |

Both planted faults were caught in the same run: `small_miller_cap` by
`pm_out` (-19.4 deg at ss_cold) and `swapped_taps` by `inl_typical`
(1.00 LSB at tt). One transfer run takes 68 s of CPU at tt, against the
plan's 40 s (open).

The INL and DNL of all 64 codes at tt, on the schematic, from `make codes`
(the plot is written by `scripts/plot_codes.tcl` and copied to `doc/img/`):

![INL and DNL at tt, schematic](doc/img/inl_dnl_tt.png)

`signoff/pending` lists every row that is missed and every part of the
specification that is not built yet: the drawn string, the real-number model,
the datasheet and three planted faults among them.

## Use

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with
tcltest, gnuplot and the sign-off tool `signoff`. `signoff` is a tool that
this project needs and does not contain. Only a run whose last line reads
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure on
the list in `signoff/pending`.

Sweep all 64 codes on transistors at the typical corner, writing a per-code
table and an INL and DNL plot to `build/codes/tt/`:

    make codes

Run the measurement tests, the whole sign-off and print the open items:

    make check

`make codes CORNER=ss_hot` sweeps another locked corner. `make test` runs
the measurement tests alone.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | cells and the top level |
| bench/ | ngspice testbenches, one deck a bench |
| scripts/ | Tcl measurement scripts, the standalone deck runner and the plot |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | measurement tests, planted faults in `tests/faults/`, inputs in `tests/cases/` |
| doc/ | design review, design notes |
