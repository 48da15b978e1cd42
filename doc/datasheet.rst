Aitstep datasheet
=================

Aitstep is a 6-bit resistor-string voltage DAC on IHP SG13G2 for a
general-purpose microcontroller. You use it to set comparator thresholds and
to drive an output pin. Code k gives k/64 of a 1.2 V reference, so one LSB
is 18.75 mV and code 63 gives 1.18125 V. The bottom codes stay linear down
to code 1, because the output follower's PMOS input pair has its bulks on
vdd. The reverse body bias raises the pair's threshold above that of the
NMOS mirror under it, so the follower's input common mode reaches ground at
every corner.

A reference follower copies vref onto the top of a string of 64 rppd units
of 2 kOhm. Six level shifters take the code from the 1.2 V core domain to
vdd, a binary tree of switches picks tap k, and an output follower drives
the pin. The DAC holds no state. Every device is an sg13_hv MOS or a kit
passive.

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vcore
     - supply
     - 1.08 to 1.32 V
     - supply of the code-bit inverters
   * - vss
     - ground
     -
     - ground and substrate
   * - d5 .. d0
     - input
     - vcore
     - code, d5 is the MSB
   * - vref
     - input
     - 1.2 V
     - reference, drives only a MOS gate
   * - ibias
     - input
     -
     - 10 uA sunk into the pin
   * - en
     - input
     - vcore
     - 1 runs the DAC, 0 powers it down
   * - oe
     - input
     - vcore
     - 1 lets the output follower drive vout, 0 leaves vout at high impedance
   * - vout
     - output
     - vdd
     - DAC output, 0 to 1.18 V
   * - vcmp
     - output
     - vdd
     - tree output, unbuffered, for a comparator of at most 0.5 pF and at
       most 5 fC of kickback

Operating conditions
--------------------

Every figure below holds under these conditions, which are those of the
testbenches.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - vdd
     - 3.0 to 3.6 V
   * - vcore
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 105 C
   * - vref
     - 1.2 V through 10 kOhm
   * - ibias
     - 10 uA from a source of 10 MOhm
   * - code bits, en and oe
     - vcore levels with 1 ns edges through 2 kOhm
   * - load on vout
     - 10 pF in parallel with 100 kOhm to vss

The five locked corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, bcs
passives), ss_hot (3.0 V, 105 C, wcs passives), ff_hot (3.6 V, 105 C, bcs
passives) and sf_hot (3.0 V, 105 C). vcore is 1.08 V with 3.0 V and 1.32 V
with 3.6 V.

The kit's process specification gives 3.3 V as the maximum voltage for its
thick-oxide MOS at 27 C (sections HV-NMOS and HV-PMOS), and the supply range
above reaches 3.6 V. Every Aitstep device is thick-oxide MOS, and each one
that switches rail to rail sees the whole vdd across its gate or channel, up
to 3.6 V. The design takes no measure against this beyond keeping its
nodes within the rails: the rows ``follower_stress_en``,
``follower_stress_oe``, ``follower_stress_mid`` and
``follower_stress_powerup`` hold the largest voltage across any two
terminals of any output follower device to at most vdd plus 0.1 V over
every mode change and the power-up. No row judges the other cells'
terminals. Judge the lifetime at your supply and temperature from the
kit's reliability data, or keep vdd at or below 3.3 V.

Results
-------

The table holds every row of ``signoff run signoff/aitstep.toml`` and
``signoff run signoff/string64.toml`` as .ci/run ran them on 2026-12-23 on
a clean clone of commit 2b0d0de. Both ended SIGNOFF PASS. Each figure is the
worst over the five locked corners, over both supply ends where the row
asks for them, and over 30 fixed mismatch seeds a corner where the row asks
for them. The Source column says what was simulated. "Schematic, extracted
string" means the schematic of bias, ref_amp, tree, level_shifter and
out_amp with the drawn string as extracted. "Model" means the real-number
model run in Icarus, with parameters from block runs of the same kind at
tt. Rows marked "own" are the project's, the others are the
specification's, and stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 14 12 16

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - ``inl_typical``
     - INL at tt, nominal devices
     - at most 0.5 LSB
     - 0.0045 LSB
     - tt
     - schematic, extracted string
   * - ``inl_corners``
     - INL at every corner, nominal devices
     - at most 0.5 LSB
     - 0.0081 LSB
     - ff_hot
     - schematic, extracted string
   * - ``inl``
     - INL, every corner and seed
     - at most 0.5 LSB
     - 0.037 LSB
     - ss_cold, seed 16
     - schematic, extracted string
   * - ``dnl``
     - DNL, every corner and seed
     - at most 0.5 LSB
     - 0.012 LSB
     - ff_hot, seed 30
     - schematic, extracted string
   * - ``code0``
     - output at code 0
     - at most 10 mV
     - 2.52 mV
     - ff_hot
     - schematic, extracted string
   * - ``offset_mid``
     - mid-code offset, untrimmed
     - within 8 mV
     - -1.98 mV
     - ff_hot, seed 9
     - schematic, extracted string
   * - ``inl_stretch`` (stretch)
     - INL, every corner and seed
     - at most 0.25 LSB
     - 0.037 LSB
     - ss_cold, seed 16
     - schematic, extracted string
   * - ``settle``
     - step 0 to 63 to 0.5 LSB
     - at most 1.5 us
     - 0.955 us
     - ss_hot, 3.0 V
     - schematic, extracted string
   * - ``pm_ref``
     - reference follower phase margin
     - at least 50 deg
     - 68.9 deg
     - ff_hot
     - schematic, extracted string
   * - ``pm_out``
     - output follower phase margin
     - at least 50 deg
     - 73.6 deg
     - ff_hot
     - schematic, extracted string
   * - ``idd``
     - supply current at code 63
     - at most 200 uA
     - 114.9 uA
     - tt
     - schematic, extracted string
   * - ``model_inl``
     - model INL less transistor INL, worst code
     - at most 0.1 LSB
     - 0.0003 LSB
     - tt
     - model against schematic, extracted string
   * - ``sfdr`` (stretch)
     - SFDR of a 10 kHz sine
     - at least 40 dBc
     - 51.7 dBc
     - tt
     - model
   * - ``model_own_inl`` (own)
     - model INL
     - at most 0.5 LSB
     - 0.0045 LSB
     - tt
     - model
   * - ``model_settle_0_63`` (own)
     - model step 0 to 63 to 0.5 LSB
     - at most 1.5 us
     - 0.783 us
     - tt
     - model
   * - ``model_settle_0_1`` (own)
     - model step 0 to 1 to 0.5 LSB
     - at most 1.5 us
     - 0.380 us
     - tt
     - model
   * - ``settle_0_1`` (own)
     - step 0 to 1 to 0.5 LSB
     - at most 1.5 us
     - 0.708 us
     - ss_hot, 3.0 V
     - schematic, extracted string
   * - ``settle_1_0`` (own)
     - step 1 to 0 to 0.5 LSB
     - at most 1.5 us
     - 0.234 us
     - ss_hot, 3.0 V
     - schematic, extracted string
   * - ``settle_63_0`` (own)
     - step 63 to 0 to 0.5 LSB
     - at most 1.5 us
     - 1.074 us
     - ss_hot, 3.0 V
     - schematic, extracted string
   * - ``overshoot_0_63`` (own)
     - overshoot of step 0 to 63
     - at most 37.5 mV
     - 11.2 mV
     - ff_hot, 3.0 V
     - schematic, extracted string
   * - ``overshoot_0_31`` (own)
     - overshoot of step 0 to 31
     - at most 37.5 mV
     - 0.011 mV
     - ff_hot, 3.6 V
     - schematic, extracted string
   * - ``glitch_31_32`` (own)
     - excursion of step 31 to 32
     - at most 9.375 mV
     - 4.88 mV
     - ss_hot, 3.6 V
     - schematic, extracted string
   * - ``glitch_32_31`` (own)
     - excursion of step 32 to 31
     - at most 9.375 mV
     - 1.03 mV
     - ss_hot, 3.6 V
     - schematic, extracted string
   * - ``vtop_recovery`` (own)
     - vtop back within 2 mV after step 0 to 63
     - at most 0.45 us
     - 0.246 us
     - ss_hot, 3.0 V
     - schematic, extracted string
   * - ``break_before_make`` (own)
     - sibling switches on together during steps
     - at most 0.5 of vdd
     - 0.0025
     - ff_hot, 3.6 V
     - schematic, extracted string
   * - ``idd_corners`` (own)
     - supply current at code 63
     - at most 200 uA
     - 115.9 uA
     - ff_hot
     - schematic, extracted string
   * - ``powerup_vout`` (own)
     - vout at code 0 after power-up, both orders
     - at most 10 mV
     - 2.57 mV
     - ff_hot
     - schematic, extracted string
   * - ``powerup_tree`` (own)
     - sibling switches on together during power-up
     - at most 0.5 of vdd
     - 1.1e-05
     - ss_hot
     - schematic, extracted string
   * - ``floor`` (own)
     - out_amp error at 0 V input
     - at most 3 mV
     - 2.52 mV
     - ff_hot
     - schematic
   * - ``pair_saturation`` (own)
     - out_amp pair saturation margin at 0 V input
     - at least 0 mV
     - 311 mV
     - sf_hot
     - schematic
   * - ``settle_block_0_1`` (own)
     - out_amp step 0 to 18.75 mV
     - at most 1.5 us
     - 0.899 us
     - ss_hot, seed 22
     - schematic
   * - ``clamp_leak`` (own)
     - out_amp clamp current at codes 1, 32, 63
     - at most 50 nA
     - 0.064 nA
     - ff_hot, seed 27
     - schematic
   * - ``settle_block_0_1``
     - out_amp follower from a settled 0 V to 18.75 mV, within 9.375 mV
     - at most 1.5 us
     - 1.16 us
     - ff_hot sample 11
   * - ``out_amp_headroom`` (own)
     - out_amp smallest Vds less Vdsat, codes 16 to 63
     - at least 100 mV
     - 186 mV
     - ff_hot
     - schematic
   * - ``ref_amp_headroom`` (own)
     - ref_amp smallest Vds less Vdsat
     - at least 100 mV
     - 358 mV
     - ff_hot
     - schematic
   * - ``shifter_rise``, ``shifter_rise_n`` (own)
     - level shifter slow edges, q and qn
     - at most 50 ns
     - 10.7, 11.4 ns
     - ss_hot
     - schematic
   * - ``shifter_fall_p``, ``shifter_fall_pn`` (own)
     - level shifter slow edges, pq and pqn
     - at most 50 ns
     - 10.7, 11.3 ns
     - ss_hot
     - schematic
   * - ``shifter_turnoff`` (own)
     - level shifter fast edge
     - at most 5 ns
     - 2.94 ns
     - ss_hot
     - schematic
   * - ``shifter_overlap``, ``shifter_overlap_p``, ``shifter_overlap_switch`` (own)
     - level shifter outputs on together
     - at most 1.5 V
     - 23 uV, 2 uV, 23 uV
     - ff_hot
     - schematic
   * - ``powerup_code0``, ``powerup_code0_p`` (own)
     - level shifter outputs while vcore is absent
     - at least 2.7 V
     - 3.00 V
     - ss_hot
     - schematic
   * - ``tap_error`` (string)
     - tap error of the string
     - at most 0.11 LSB
     - 0.028 LSB
     - ss_hot, seed 25
     - extracted string
   * - ``link_error`` (string)
     - tap error from link resistance
     - at most 0.02 LSB
     - 6e-14 LSB
     -
     - layout geometry

Five planted faults, each a patch applied to a copy of the project, were
caught in the same runs. ``small_miller_cap`` (Miller capacitor of the
output follower at a ninth of its area) fails ``pm_out`` with 6.3 degrees
at ss_cold, ``swapped_taps`` fails ``inl_typical`` with 1.00 LSB,
``narrow_pull_downs`` (level shifter) fails ``shifter_turnoff`` with
7.87 ns at ss_hot, ``long_tail_mirror`` (the output follower's tail device
at four times the length of the diode it copies) fails the model's own
``model_settle_0_63`` with 3.17 us through the block runs, and the layout
fault ``shorted_tap`` fails LVS of the string. That .ci/run took 487 s of
wall time and 3,083 s of CPU on 8 cores, which is about 26 minutes on 2
cores. One transfer run takes 13.9 s of CPU at tt and one model bench run
about 20 s.

Modes
-----

Two control inputs in the core domain pass through level shifters of their
own and set the mode.

.. list-table::
   :header-rows: 1

   * - en
     - oe
     - Reference and string
     - Output follower
     - vout
     - vcmp
     - Supply current
   * - 0
     - either
     - off, vtop held at vss
     - off
     - high impedance
     - vss
     - at most 0.062 uA (ff_hot), 0.018 uA at tt
   * - 1
     - 0
     - on
     - off
     - high impedance
     - tap k
     - at most 63.0 uA (ff_hot), bias counted
   * - 1
     - 1
     - on
     - on
     - k/64 of vref
     - tap k
     - 114.4 uA at tt

Power-down cuts each bias branch where it starts. Series switches open the
bias cell's outputs, PMOS switches pull each amplifier's mirror gates to
vdd, and NMOS switches pull each first-stage output to vss, so that both
output devices are off. A switch holds vtop at vss, so the string carries
no current. The bias diode stays connected, so ibias keeps its level. The
10 uA is yours and is not counted in the power-down current, and you may
stop it while en is 0. It must flow again before en rises, because the
wake times below assume it.

With oe = 0 only the output follower is off, and vout is held by nothing
but its load. vcmp carries the string's tap through the tree, without the
follower's offset or floor, so its code 0 is vss. Load it with at most
0.5 pF, and keep your comparator's kickback at or below 5 fC, because the
tap behind vcmp has up to about 50 kOhm of source resistance.

The output follower is switched by state. When en or oe falls, one edge
opens a switch in its output source's drain and pulls its output NMOS gate
to vss, while its feedback input and Miller capacitor are held, so the pin
is let go within a few ns and then decays with its load. The pin keeps
about 0.4 pF of the follower's own while off, so with the 10 pF and
100 kOhm load it decays with about 1.04 us rather than 1 us, and at code 63
it parts from the load's own 1 us decay by up to the ``turnoff_en`` figure
below within the first 2 us. This misses the project's 0.5 LSB row, which
stands in ``signoff/pending``. On waking, the source switch stays open
while the first stage is lifted to the level at which the output NMOS holds
the pin at the code-0 floor, and a latch then closes the switches, so every
wake starts from the settled code-0 state, whatever an earlier off left
behind. The wake rows hold after a long off and after off pulses of 50 and
300 ns on en and on oe, at codes 0, 1 and 63 and both supply ends, in the
runs that completed, so no minimum off time has been found. Every terminal of every follower device stays
within 0.1 V beyond the rails over those wakes, turn-offs and the power-up
(rows ``follower_stress_*``). The follower is on only while
en and oe are both 1, and it reads their complements from the level
shifters. Every level shifter,
including those of en and oe, falls to 0 whenever vcore is absent, also
when vcore is removed after power-up, so the DAC powers down and the code
falls to 0 while the core sleeps. One vcore detector resets them and draws
18.3 nA at tt and 43.7 nA at ff_hot with vcore present.

The modes and the rows that they moved, from ``signoff run
signoff/aitstep.toml`` as .ci/run ran it on 2026-12-24 on a clean clone of
commit 7c8f07d, schematic cells with the extracted string, block benches for
the ``out_amp_*`` rows. Each figure is the worst over the five locked
corners, over both supply ends where the row asks for them and over 30 seeds
where it asks for them. That run ended SIGNOFF FAIL: the wake bench at ff_hot with 3.6 V was stopped by ngspice in the middle of a release (Design review, W7), so the rows of that bench carry the worst of their other 9 runs and are not signed off at that corner. The turn-off rows are missed and stand in
``signoff/pending`` with their cause (the pin keeps about 0.4 pF of the
follower's own while off, and the output stage takes part of the pin's
charge as its gate falls). The planted faults ``enable_gate_on_en`` (the
enable gate takes en where it must take oe) and
``release_set_on_wrong_phase`` (the release latch's set node is freed on
the wrong phase) are listed with the other faults in
``signoff/aitstep.toml``; all six planted faults were caught in that run, ``enable_gate_on_en`` by ``vout_leak`` and ``release_set_on_wrong_phase`` by ``out_amp_wake_overshoot``. The other rows of the results table
above give the figures of the run before the modes.

.. list-table::
   :header-rows: 1
   :widths: 24 36 14 14 14

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
   * - ``idd_off``
     - supply current into vdd and vcore after power-down, code 63, bias on its own supply
     - at most 1 uA
     - 0.0624 uA
     - ff_hot
   * - ``idd_off_typical``
     - supply current into vdd and vcore after power-down, code 63, typical corner
     - at most 0.1 uA
     - 0.0185 uA
     - tt
   * - ``idd_cmp``
     - supply current with en = 1 and oe = 0 at code 63, bias counted
     - at most 70 uA
     - 63 uA
     - ff_hot
   * - ``idd_sleep``
     - supply current 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 1 uA
     - 0.0187 uA
     - ff_hot
   * - ``sleep_vcmp``
     - vcmp 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 0.1 mV
     - 0.00194 mV
     - ff_hot
   * - ``vcmp_off``
     - vcmp after power-down, code 63
     - at most 0.1 mV
     - 0.0042 mV
     - ff_hot
   * - ``powerup_vcmp``
     - vcmp within half an LSB of vss while vdd is up and vcore is absent
     - at most 9.375 mV
     - 1.2 mV
     - ss_hot
   * - ``powerup_vout``
     - vout at code 0 from vdd settled on, in both supply orders, vcore absent for 5 us in the first
     - at most 10 mV
     - 8.05 mV
     - ss_cold
   * - ``follower_stress_powerup``
     - largest voltage across two terminals of any output follower device beyond vdd, over the power-up in both supply orders and the sleep
     - at most 100 mV
     - 74.1 mV
     - ss_cold
   * - ``wake_en``
     - vout within 0.5 LSB of its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 5 us
     - 1.69 us
     - ss_hot, vdd 3.0 V (9 of 10 runs)
   * - ``wake_en_overshoot``
     - vout beyond its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.4 mV
     - ff_hot, vdd 3.0 V (9 of 10 runs)
   * - ``wake_oe``
     - vout within 0.5 LSB of its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 2 us
     - 1.77 us
     - ss_hot, vdd 3.0 V (9 of 10 runs)
   * - ``wake_oe_overshoot``
     - vout beyond its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.5 mV
     - ff_hot, vdd 3.0 V (9 of 10 runs)
   * - ``turnoff_en``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before en falls, within 2 us, codes 63, 32, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.9 mV, missed
     - ss_hot, vdd 3.0 V (9 of 10 runs)
   * - ``turnoff_oe``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, codes 63, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.8 mV, missed
     - ss_hot, vdd 3.0 V (9 of 10 runs)
   * - ``turnoff_oe_mid``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, code 32, 0.5 pF on vcmp
     - at most 9.375 mV
     - 23.4 mV, missed
     - ss_cold
   * - ``follower_stress_en``
     - largest voltage across two terminals of any output follower device beyond vdd, over the en wakes, pulses and turn-offs
     - at most 100 mV
     - 77.7 mV
     - ss_cold, vdd 3.0 V (9 of 10 runs)
   * - ``follower_stress_oe``
     - largest voltage across two terminals of any output follower device beyond vdd, over the oe wakes, pulses and turn-offs
     - at most 100 mV
     - 84.1 mV
     - ss_cold, vdd 3.6 V (9 of 10 runs)
   * - ``follower_stress_mid``
     - largest voltage across two terminals of any output follower device beyond vdd, while oe falls and rises at code 32
     - at most 100 mV
     - 78.5 mV
     - ss_cold
   * - ``vout_leak``
     - pin current at 1.2 V with the output follower off
     - at most 50 nA
     - 17.3 nA
     - ff_hot
   * - ``vout_leak_typical``
     - pin current at 1.2 V with the output follower off, typical corner
     - at most 1 nA
     - 0.0244 nA
     - tt
   * - ``vcmp_inl``
     - vcmp INL, endpoint fit over codes 1 to 63, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.0322 LSB
     - ff_hot sample 4
   * - ``vcmp_dnl``
     - vcmp DNL, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.00965 LSB
     - tt sample 15
   * - ``vcmp_code0``
     - vcmp at code 0
     - at most 0.1 mV
     - 0.00124 mV
     - ff_hot
   * - ``vcmp_settle``
     - vcmp steps 0 to 63 and 63 to 0 into 0.5 pF, to 0.5 LSB of the ideal level
     - at most 1 us
     - 0.248 us
     - sf_hot
   * - ``mode_glitch``
     - vcmp beyond its level when oe falls or rises at code 32, with 0.5 pF and with none
     - at most 9.375 mV
     - 6.87 mV
     - ff_hot
   * - ``settle``
     - settling of a code 0 to 63 step to 0.5 LSB
     - at most 1.5 us
     - 0.942 us
     - ss_hot vdd=3.0
   * - ``settle_0_1``
     - settling of a code 0 to 1 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 0.957 us
     - ff_hot vdd=3.0
   * - ``settle_63_0``
     - settling of a code 63 to 0 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 1.17 us
     - ss_hot vdd=3.0
   * - ``floor``
     - out_amp follower at 0 V input, code-0 floor plus offset
     - at most 3 mV
     - 2.48 mV
     - ss_cold sample 29
   * - ``out_amp_headroom``
     - out_amp signal path less the output NMOS, smallest Vds less Vdsat, codes 0 to 63
     - at least 100 mV
     - 185.8 mV
     - ff_hot
   * - ``sleep_code0``
     - level shifter back at code 0 after vcore is removed with the latch at 1
     - at most 10 us
     - 1.06 us
     - ss_cold
   * - ``detector_standing``
     - vcore detector current with vcore present
     - at most 200 nA
     - 43.7 nA
     - ff_hot
   * - ``out_amp_kick_fall``
     - out_amp input moved by oe falling, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 7.65 mV
     - ff_hot
   * - ``out_amp_kick_rise``
     - out_amp input moved by oe rising, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 9.12 mV
     - ff_hot
   * - ``out_amp_wake``
     - out_amp output within 0.5 LSB of its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 2 us
     - 1.72 us
     - ss_hot
   * - ``out_amp_wake_overshoot``
     - out_amp output beyond its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 37.5 mV
     - 26.6 mV
     - ff_hot
   * - ``vtop_wake``
     - vtop within 2 mV of its level after en rises
     - at most 3 us
     - 0.76 us
     - ss_hot vdd=3.0

Plots
-----

The plots and the model comparison below were made by ``make datasheet``
on the circuit before the modes were added and were not made again. Since
then the output follower's first stage carries the wake charge of the
modes, which slows the steps from code 0 (the results table above has the
current figures), and the model has no en or oe input.

.. figure:: img/inl_dnl_tt.png

   INL and DNL of every code at tt with nominal devices and the extracted
   string, from ``make codes`` (``signoff sim signoff/aitstep.toml transfer
   --corner tt --samples 0``), run by ``make datasheet`` on 2026-12-23.

.. figure:: img/inl_dnl_worst.png

   INL and DNL at ff_hot, the corner with the largest INL or DNL of the five
   with nominal devices (0.0081 LSB), picked by ``scripts/plot.tcl`` from
   the transfer runs of ``make datasheet`` on 2026-12-23. Over 30 mismatch
   seeds the worst INL is 0.037 LSB (ss_cold, sample 16).

.. figure:: img/steps.png

   The steps 0 to 63 and 0 to 1 at tt and ss_hot with vdd 3.0 V, from
   ``signoff sim signoff/aitstep.toml step --corner tt`` and ``--corner
   ss_hot``, run by ``make datasheet`` on 2026-12-23. They settle in 0.786
   and 0.955 us (0 to 63) and 0.421 and 0.708 us (0 to 1).

.. figure:: img/loop_out.png

   Loop gain of the output follower at codes 63, 32 and 1 at tt, broken at
   its feedback wire, from ``signoff sim signoff/aitstep.toml loop_out
   --corner tt``, run by ``make datasheet`` on 2026-12-23. The margin is
   81.8 degrees at code 63 and 94.2 degrees at code 1, where the output
   NMOS is in triode and the low-frequency gain falls to 45 dB.

.. figure:: img/model_inl.png

   INL of the model and of the transistors at tt, from ``signoff sim
   signoff/aitstep.toml model --corner tt``, run by ``make datasheet`` on
   2026-12-23. They differ by at most 0.0003 LSB.

.. figure:: img/string64.png

   The drawn string, 64 units in one row in common-centroid order between
   dummy rows, with equal-length links above and below, rendered by
   ``layout/render.py`` from ``build/layout/string64.gds`` of ``make
   layout``.

Integration
-----------

Feed vref from a source of up to 10 kOhm. It drives the gate of the
reference follower's input pair and a 1 pF capacitor to vss inside the
macro, so allow for that load on your reference; the follower's output carries the
string's 9.4 uA and the 5 pF decoupling on vtop. Sink 10 uA into ibias. The
DAC scales with vref, but every figure here is for 1.2 V.

The output is a class-A follower. It sources up to 40 uA and sinks through
an NMOS, so it is meant for a comparator input or a pin with the load above.
At code 0 the output cannot reach its input and rests on the output stage's
floor, at most 2.52 mV (``code0`` in the results above, schematic with the
extracted string). Codes 1 to 63 follow the string.

The code can change at any time. Each level shifter opens its switches on
its fast edge and closes them on its slow one, so no two sibling switches
conduct together. In the same signoff run, on the schematic with the
extracted string, a one-LSB step at mid scale moves at most 4.88 mV beyond
its end levels (``glitch_31_32``), and a full-scale upward step overshoots
by at most 11.2 mV (``overshoot_0_63``). After a step from code 0 the
output needs a dead time of about 0.1 us before it moves, because the first
stage rests on its clamp at code 0 (``delay_ns_0_63`` of bench ``step`` at
tt, 98.5 ns at vdd 3.0 V, ``make datasheet`` of 2026-12-23).

While vdd is up and vcore is not, every level shifter is held at 0, so the
DAC is powered down, vcmp sits at vss, vout is held by its load and the
tree never floats. You can bring the two supplies up in either order. When
vcore arrives with en and oe at 1, the DAC wakes at code 0 and vout stays
within 8.05 mV (ss_cold) of vss (own row ``powerup_vout``, limit 10 mV).

Simulating the macro: in ngspice, run transients in which the output
follower wakes with ``.option trtol=2`` (the default is 7), as every bench
here does. With the kit's MOS model loaded through OSDI, ngspice restarts a
time step that failed to converge from its last Newton iterate, and at the
default tolerance the steps grow long enough, while the follower's release
latch drifts towards its flip, that about one block wake in 500 stopped
with too small a timestep (block test of 3,000 releases, schematic; none
stopped at trtol 2, at 1.1 times the CPU time). The circuit's behaviour is
the same at either setting: the wake bench at ff_hot with 3.0 V gave its
wake times within 0.001 us, its overshoots and turn-off figures within
0.1 mV and its terminal stress within 0.3 mV at trtol 7 and at trtol 1
(schematic with the extracted string, runs of 2026-12-24; Design review,
W7).

Using the model
---------------

``model/aitstep.sv`` is a timed real-number SystemVerilog model of the whole
DAC for system simulation. It runs in Icarus Verilog with ``-g2012``.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vdd, vcore, vref
     - input real
     - supplies and reference in volts
   * - d
     - input logic [5:0]
     - code, d[5] is the MSB
   * - vout
     - output real
     - output in volts

The model reads its parameters from the file that ``+aitstep_params=PATH``
names, and stops with an error if the file or any parameter is missing.
Make the file at a corner with::

    make bench BENCH=model CORNER=tt

which leaves it in ``build/signoff/aitstep.sim.model/spec/model/tt/aitstep.params``.
``make model`` runs the model's self-checking testbench on that file.

The model computes vout from the same block figures that the bench measures.
The level of code k is the output follower's DC transfer, measured at the 64
tap levels of the extracted string under the reference follower's output,
and interpolated at tap k times vtop, with vtop moving one to one with vref.
After a code change the output waits a dead time, then approaches its level
at a first-order time constant, limited to the slew rates measured on the
steps 0 to 63 and 63 to 0. The time constant is that of the new code's
region: codes 1 to 3, 4 to 31 or 32 to 63. Two cases near code 0 have their
own: a step away from code 0 waits for the first stage to leave its clamp,
and a step to code 0 settles onto the floor at the output NMOS's triode
time constant. The model integrates in 1 ns steps while vout moves and
waits for an input change once it has settled.

Outside its inputs' ranges the model gives a plain answer. With vcore below
1.08 V it takes code 0, as the level shifters do. With vdd below 3.0 V it
gives 0 V. With any code bit unknown it gives NaN, so that the fault
shows in your waveforms. It has no noise, no supply rejection and no
glitch on code changes.

At tt the model agrees with the transistors as follows (model bench and
bench ``step``, ``make datasheet`` of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, vdd 3.3 V
     - Schematic with extracted string, vdd 3.0 and 3.6 V
   * - INL, worst code
     - 0.0045 LSB
     - 0.0045 LSB (difference at most 0.0003 LSB)
   * - settling, 0 to 63
     - 0.783 us
     - 0.786 and 0.764 us
   * - settling, 0 to 1
     - 0.380 us
     - 0.421 and 0.362 us
   * - settling, 1 to 0
     - 0.130 us
     - 0.138 and 0.134 us
   * - settling, 63 to 0
     - 1.035 us
     - 0.842 and 0.829 us
   * - SFDR, 10 kHz sine
     - 51.7 dBc
     - not simulated

The step 63 to 0 is about 20 % slow in the model. On the transistors the
falling output keeps slewing down to about 20 mV before the triode tail
begins, while the model hands over from slew to its code-0 time constant
much higher up.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - Where
   * - schematic
     - ``ip/*.sp``, one hand-written subcircuit a cell, top cell ``ip/aitstep.sp``
   * - layout
     - the string only, ``layout/string64.tcl``, drawn by ``make layout`` into ``build/layout/``
   * - extracted
     - ``build/extracted/string64.spice``, written by the sign-off and simulated in every DAC bench
   * - real-number model
     - ``model/aitstep.sv``, with parameters from ``make bench BENCH=model``

The string stands in one row in common-centroid order: units 2j-1 and 2j
sit at columns mirrored about the centre, so a linear gradient leaves no
bow. Every link between two units is 2 um wide and 167.8 um long with 16
via2 cuts at each corner, so the links add no tap error, and the layout
script writes each link's length, squares and cuts to
``build/layout/string64.links``.

Make targets
------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make codes CORNER=ss_hot``
     - sweeps all 64 codes at one locked corner into ``build/codes/``
   * - ``make check``
     - runs the tests, the sign-off of both configurations and prints the open items
   * - ``make layout``
     - draws the string into ``build/layout/``
   * - ``make bench BENCH=step CORNER=ss_hot``
     - runs one bench at one corner
   * - ``make model``
     - runs the model's self-checking testbench on the parameters of a model run at tt
   * - ``make datasheet``
     - repeats the runs behind the plots of this datasheet and renders them into ``doc/img/``
   * - ``make test``
     - runs the measurement, spectrum and model tests alone
   * - ``make crossings``
     - runs each block's shortest bench at the crossings, outside CI
   * - ``make offset300``
     - runs the mid-code offset over 300 seeds at tt, outside CI

The cells are in ``ip/``, the string's layout scripts in ``layout/``, the
testbenches in ``bench/``, the measurement and plot scripts in
``scripts/``, the model and its testbenches in ``model/``, the sign-off
configurations and the open items in ``signoff/``, and the tests with their
planted faults and inputs in ``tests/``. The design review, the design
notes, the error budget, the crossings and the 300-seed offset run are in
``doc/``.
