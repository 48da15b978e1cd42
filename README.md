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
             [string64]  t1..t63                 | b5..b0, bn5..bn0 (vdd)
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
| ref_amp | two-stage Miller follower for vtop, 20 uA output source |
| string64 | 64 rppd units of 2 kOhm (2 um by 15.2 um) |
| tree | six-level binary tree, NMOS switches for taps 0 to 31, transmission gates above |
| level_shifter | vcore to vdd latch with break-before-make outputs and a code-0 state while vcore is absent |
| out_amp | two-stage Miller follower, input pair bulks on vdd, 40 uA output source |

## Results

RESULTS_TABLE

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
