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
``signoff run signoff/string64.toml`` as .ci/run ran them on 2026-12-24 on a
clean clone of commit d01a5f6. It is written by ``scripts/results_table.tcl``
from the two reports of that run. Each figure is the worst over the five
locked corners, over both supply ends where the row asks for them, and over
30 fixed mismatch seeds a corner where the row asks for them. The Source
column says what was simulated. "Schematic, extracted string" means the
schematic cells of the DAC with the drawn string as extracted. "Block bench,
schematic" means one cell's schematic in a bench of its own. "Model" means
the real-number model run in Icarus, with parameters from block runs at tt.
"Extracted string" means the string's own configuration. A missed row
stands in ``signoff/pending`` with its cause. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 34 12 12 14 14 10

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - ``inl_typical``
     - INL, typical corner, nominal devices
     - at most 0.5 LSB
     - 0.004455 LSB
     - tt
     - schematic, extracted string
     - met
   * - ``inl_corners``
     - INL, every corner, nominal devices
     - at most 0.5 LSB
     - 0.008088 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``inl``
     - INL, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.02989 LSB
     - ss_cold, seed 4
     - schematic, extracted string
     - met
   * - ``dnl``
     - DNL, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.01158 LSB
     - ff_hot, seed 28
     - schematic, extracted string
     - met
   * - ``code0``
     - output at code 0
     - at most 10 mV
     - 2.155 mV
     - ss_cold
     - schematic, extracted string
     - met
   * - ``offset_mid``
     - mid-code offset, untrimmed
     - at least -8, at most 8 mV
     - -2.342 mV
     - ff_hot, seed 28
     - schematic, extracted string
     - met
   * - ``settle``
     - settling of a code 0 to 63 step to 0.5 LSB
     - at most 1.5 us
     - 0.9422 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``pm_ref``
     - reference follower phase margin
     - at least 50 deg
     - 68.97 deg
     - ff_hot
     - schematic, extracted string
     - met
   * - ``pm_out``
     - output follower phase margin
     - at least 50 deg
     - 59.77 deg
     - ss_cold
     - schematic, extracted string
     - met
   * - ``idd``
     - supply current at code 63
     - at most 200 uA
     - 114.6 uA
     - tt
     - schematic, extracted string
     - met
   * - ``model_inl``
     - model INL against transistors, worst code
     - at most 0.1 LSB
     - 0.0003079 LSB
     - tt
     - model
     - met
   * - ``floor``
     - out_amp follower at 0 V input, code-0 floor plus offset
     - at most 3 mV
     - 2.483 mV
     - ss_cold, seed 29
     - block bench, schematic
     - met
   * - ``pair_saturation``
     - out_amp input pair saturation margin at 0 V input
     - at least 0 mV
     - 301.5 mV
     - sf_hot
     - block bench, schematic
     - met
   * - ``settle_block_0_1``
     - out_amp follower from a settled 0 V to 18.75 mV, within 9.375 mV
     - at most 1.5 us
     - 1.065 us
     - ff_hot, seed 2
     - block bench, schematic
     - met
   * - ``clamp_leak``
     - out_amp upper clamp current into the first-stage output, codes 1, 32 and 63
     - at most 50 nA
     - 0.05012 nA
     - ff_hot, seed 22
     - block bench, schematic
     - met
   * - ``out_amp_headroom``
     - out_amp signal path less the output NMOS, smallest Vds less Vdsat, codes 0 to 63
     - at least 100 mV
     - 185.7 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``vtop_recovery``
     - vtop back within 2 mV after the code step 0 to 63
     - at most 0.45 us
     - 0.2523 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``ref_amp_headroom``
     - ref_amp signal path, smallest Vds less Vdsat
     - at least 100 mV
     - 358.2 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``shifter_rise``
     - level shifter slow edge, q rising
     - at most 50 ns
     - 10.79 ns
     - ss_hot
     - block bench, schematic
     - met
   * - ``shifter_rise_n``
     - level shifter slow edge, qn rising
     - at most 50 ns
     - 11.36 ns
     - ss_hot
     - block bench, schematic
     - met
   * - ``shifter_fall_p``
     - level shifter slow edge, pq falling
     - at most 50 ns
     - 10.78 ns
     - ss_hot
     - block bench, schematic
     - met
   * - ``shifter_fall_pn``
     - level shifter slow edge, pqn falling
     - at most 50 ns
     - 11.34 ns
     - ss_hot
     - block bench, schematic
     - met
   * - ``shifter_turnoff``
     - level shifter fast edge, slowest of q, qn, pq and pqn
     - at most 5 ns
     - 2.935 ns
     - ss_hot
     - block bench, schematic
     - met
   * - ``shifter_overlap``
     - level shifter outputs high together, worst
     - at most 1.5 V
     - 2.112e-05 V
     - ff_hot
     - block bench, schematic
     - met
   * - ``shifter_overlap_p``
     - level shifter PMOS gate outputs low together, worst
     - at most 1.5 V
     - 2e-06 V
     - ff_hot
     - block bench, schematic
     - met
   * - ``shifter_overlap_switch``
     - sibling switches on together, NMOS gate high or PMOS gate low, worst
     - at most 1.5 V
     - 2.112e-05 V
     - ff_hot
     - block bench, schematic
     - met
   * - ``powerup_code0``
     - qn less q while vcore is absent
     - at least 2.7 V
     - 3 V
     - ss_hot
     - block bench, schematic
     - met
   * - ``powerup_code0_p``
     - pq less pqn while vcore is absent
     - at least 2.7 V
     - 3 V
     - ss_hot
     - block bench, schematic
     - met
   * - ``break_before_make``
     - sibling tree switches conducting together, share of vdd on their NMOS or PMOS gates
     - at most 0.5
     - 0.002548
     - ff_hot, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``sleep_code0``
     - level shifter back at code 0 after vcore is removed with the latch at 1
     - at most 10 us
     - 1.059 us
     - ss_cold
     - block bench, schematic
     - met
   * - ``detector_standing``
     - vcore detector current with vcore present
     - at most 200 nA
     - 43.74 nA
     - ff_hot
     - block bench, schematic
     - met
   * - ``detector_standing_typical``
     - vcore detector current with vcore present, typical corner
     - at most 30 nA
     - 18.34 nA
     - tt
     - block bench, schematic
     - met
   * - ``out_amp_kick_fall``
     - out_amp input moved by oe falling, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 7.66 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``out_amp_kick_rise``
     - out_amp input moved by oe rising, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 9.183 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``out_amp_wake``
     - out_amp output within 0.5 LSB of its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 2 us
     - 1.718 us
     - ss_hot
     - block bench, schematic
     - met
   * - ``out_amp_wake_overshoot``
     - out_amp output beyond its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 37.5 mV
     - 26.56 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``vtop_wake``
     - vtop within 2 mV of its level after en rises
     - at most 3 us
     - 0.7597 us
     - ss_hot, vdd 3.0 V
     - block bench, schematic
     - met
   * - ``vtop_wake_overshoot``
     - vtop beyond its level after en rises
     - at most 10 mV
     - 1.157 mV
     - ff_hot, vdd 3.0 V
     - block bench, schematic
     - met
   * - ``bias_spread_ref``
     - ib_ref over its compliance range, spread in percent
     - at most 2 %
     - 0.8579 %
     - ff_hot
     - block bench, schematic
     - met
   * - ``bias_spread_out``
     - ib_out over its compliance range, spread in percent
     - at most 2 %
     - 0.7764 %
     - ff_hot
     - block bench, schematic
     - met
   * - ``settle_0_1``
     - settling of a code 0 to 1 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 0.9572 us
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``settle_1_0``
     - settling of a code 1 to 0 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 0.2918 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``settle_63_0``
     - settling of a code 63 to 0 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 1.166 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``overshoot_0_63``
     - vout beyond its final level on a code 0 to 63 step
     - at most 37.5 mV
     - 25.71 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``overshoot_0_31``
     - vout beyond its final level on a code 0 to 31 step
     - at most 37.5 mV
     - 9.206 mV
     - ff_hot, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``glitch_31_32``
     - vout beyond both end levels on a code 31 to 32 step
     - at most 9.375 mV
     - 6.785 mV
     - ss_cold, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``glitch_32_31``
     - vout beyond both end levels on a code 32 to 31 step
     - at most 9.375 mV
     - 0.6033 mV
     - ss_hot, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``powerup_vout``
     - vout at code 0 from vdd settled on, in both supply orders, vcore absent for 5 us in the first
     - at most 10 mV
     - 8.079 mV
     - ss_cold
     - schematic, extracted string
     - met
   * - ``powerup_tree``
     - sibling tree switches conducting together during power-up, share of vdd
     - at most 0.5
     - 1.099e-05
     - ss_hot
     - schematic, extracted string
     - met
   * - ``idd_corners``
     - supply current at code 63, bias input included, every corner
     - at most 200 uA
     - 115.6 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``idd_off``
     - supply current into vdd and vcore after power-down, code 63, bias on its own supply
     - at most 1 uA
     - 0.06251 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``idd_off_typical``
     - supply current into vdd and vcore after power-down, code 63, typical corner
     - at most 0.1 uA
     - 0.01847 uA
     - tt
     - schematic, extracted string
     - met
   * - ``vcmp_off``
     - vcmp after power-down, code 63
     - at most 0.1 mV
     - 0.004201 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``idd_sleep``
     - supply current 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 1 uA
     - 0.0188 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``sleep_vcmp``
     - vcmp 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 0.1 mV
     - 0.001936 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``powerup_vcmp``
     - vcmp within half an LSB of vss while vdd is up and vcore is absent
     - at most 9.375 mV
     - 1.197 mV
     - ss_hot
     - schematic, extracted string
     - met
   * - ``idd_cmp``
     - supply current with en = 1 and oe = 0 at code 63, bias counted
     - at most 70 uA
     - 62.97 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``wake_en``
     - vout within 0.5 LSB of its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 5 us
     - 1.692 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_en_overshoot``
     - vout beyond its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.51 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_oe``
     - vout within 0.5 LSB of its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 2 us
     - 1.77 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_oe_overshoot``
     - vout beyond its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.31 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``turnoff_en``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before en falls, within 2 us, codes 63, 32, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.97 mV
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - missed
   * - ``turnoff_oe``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, codes 63, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.88 mV
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - missed
   * - ``turnoff_oe_mid``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, code 32, 0.5 pF on vcmp
     - at most 9.375 mV
     - 23.3 mV
     - ss_cold
     - schematic, extracted string
     - missed
   * - ``follower_stress_en``
     - largest voltage across two terminals of any output follower device beyond vdd, over the en wakes, pulses and turn-offs
     - at most 100 mV
     - 75.43 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``follower_stress_oe``
     - largest voltage across two terminals of any output follower device beyond vdd, over the oe wakes, pulses and turn-offs
     - at most 100 mV
     - 74.75 mV
     - ss_cold, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``follower_stress_mid``
     - largest voltage across two terminals of any output follower device beyond vdd, while oe falls and rises at code 32
     - at most 100 mV
     - 57.67 mV
     - ss_cold
     - schematic, extracted string
     - met
   * - ``follower_stress_powerup``
     - largest voltage across two terminals of any output follower device beyond vdd, over the power-up in both supply orders and the sleep
     - at most 100 mV
     - 59.72 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vout_leak``
     - pin current at 1.2 V with the output follower off
     - at most 50 nA
     - 17.27 nA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vout_leak_typical``
     - pin current at 1.2 V with the output follower off, typical corner
     - at most 1 nA
     - 0.02445 nA
     - tt
     - schematic, extracted string
     - met
   * - ``vcmp_inl``
     - vcmp INL, endpoint fit over codes 1 to 63, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.03215 LSB
     - ff_hot, seed 4
     - schematic, extracted string
     - met
   * - ``vcmp_dnl``
     - vcmp DNL, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.009651 LSB
     - tt, seed 15
     - schematic, extracted string
     - met
   * - ``vcmp_code0``
     - vcmp at code 0
     - at most 0.1 mV
     - 0.001235 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vcmp_settle``
     - vcmp steps 0 to 63 and 63 to 0 into 0.5 pF, to 0.5 LSB of the ideal level
     - at most 1 us
     - 0.2476 us
     - sf_hot
     - schematic, extracted string
     - met
   * - ``mode_glitch``
     - vcmp beyond its level when oe falls or rises at code 32, with 0.5 pF and with none
     - at most 9.375 mV
     - 6.918 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code1``
     - vout of the code-1 macro less 1/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.02207 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code32``
     - vout of the code-32 macro less 32/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.03579 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code63``
     - vout of the code-63 macro less 63/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.04053 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``settle_skewed_31_32``
     - settling of a code 31 to 32 change to 0.5 LSB of the ideal level, 20 ns bit edges and d5 20 ns late
     - at most 1.5 us
     - 0.3298 us
     - ss_hot
     - schematic, extracted string
     - met
   * - ``settle_skewed_32_31``
     - settling of a code 32 to 31 change to 0.5 LSB of the ideal level, 20 ns bit edges and d5 20 ns late
     - at most 1.5 us
     - 0.3095 us
     - ss_hot
     - schematic, extracted string
     - met
   * - ``model_own_inl``
     - model INL, endpoint fit, codes 1 to 63
     - at most 0.5 LSB
     - 0.004479 LSB
     - tt
     - model
     - met
   * - ``model_settle_0_63``
     - model settling of a code 0 to 63 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 0.8582 us
     - tt
     - model
     - met
   * - ``model_settle_0_1``
     - model settling of a code 0 to 1 step to 0.5 LSB of the ideal level
     - at most 1.5 us
     - 0.6011 us
     - tt
     - model
     - met
   * - ``inl_stretch (stretch)``
     - INL stretch goal, every corner and mismatch sample
     - at most 0.25 LSB
     - 0.02989 LSB
     - ss_cold, seed 4
     - schematic, extracted string
     - met
   * - ``sfdr (stretch)``
     - SFDR of a 10 kHz sine, on the model
     - at least 40 dBc
     - 51.72 dBc
     - tt
     - model
     - met
   * - ``tap_error``
     - tap error of the extracted string, endpoint fit over taps 1 to 63
     - at most 0.11 LSB
     - 0.02775 LSB
     - ss_hot, seed 25
     - extracted string
     - met
   * - ``link_error``
     - largest tap error from the drawn link resistance
     - at most 0.02 LSB
     - 5.921e-14 LSB
     - tt
     - extracted string
     - met

Seven planted faults, each a patch applied to a copy of the project, were
caught in the same runs. ``small_miller_cap`` (Miller capacitor of the
output follower at a ninth of its area) fails ``pm_out`` with -1.7 degrees
at ss_cold, ``swapped_taps`` fails ``inl_typical`` with 1.00 LSB,
``narrow_pull_downs`` (level shifter) fails ``shifter_turnoff`` with
7.87 ns at ss_hot, ``long_tail_mirror`` (the output follower's tail device
at four times the length of the diode it copies) fails ``out_amp_wake``
with 4.69 us at ss_hot, ``release_set_on_wrong_phase`` (the release latch's
set node freed on the wrong phase) fails ``out_amp_wake_overshoot`` with
793 mV at ss_cold, ``enable_gate_on_en`` (the follower's enable gate takes
en where it must take oe) fails ``vout_leak`` with 35.6 uA at ff_hot, and
the layout fault ``shorted_tap`` fails LVS of the string. That .ci/run
took 1,638 s of wall time and 10,131 s of CPU on 8 cores, which is about
85 minutes on 2 cores.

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
     - at most 0.0625 uA (ff_hot), 0.0185 uA at tt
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
     - 114.6 uA at tt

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
runs of the CI, so no minimum off time has been found. Every terminal of every follower device stays
within 0.1 V beyond the rails over those wakes, turn-offs and the power-up
(rows ``follower_stress_*``). The follower is on only while
en and oe are both 1, and it reads their complements from the level
shifters. Every level shifter,
including those of en and oe, falls to 0 whenever vcore is absent, also
when vcore is removed after power-up, so the DAC powers down and the code
falls to 0 while the core sleeps. One vcore detector resets them and draws
18.3 nA at tt and 43.7 nA at ff_hot with vcore present.

The rows of the modes, from the run and the generator of the results table
above (2026-12-24, commit d01a5f6).

.. list-table::
   :header-rows: 1
   :widths: 20 34 12 12 14 14 10

   * - Row
     - Figure
     - Limit
     - Worst
     - Where
     - Source
     - Status
   * - ``sleep_code0``
     - level shifter back at code 0 after vcore is removed with the latch at 1
     - at most 10 us
     - 1.059 us
     - ss_cold
     - block bench, schematic
     - met
   * - ``detector_standing``
     - vcore detector current with vcore present
     - at most 200 nA
     - 43.74 nA
     - ff_hot
     - block bench, schematic
     - met
   * - ``out_amp_kick_fall``
     - out_amp input moved by oe falling, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 7.66 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``out_amp_kick_rise``
     - out_amp input moved by oe rising, codes 1, 32 and 63, 0.5 pF and none
     - at most 9.375 mV
     - 9.183 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``out_amp_wake``
     - out_amp output within 0.5 LSB of its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 2 us
     - 1.718 us
     - ss_hot
     - block bench, schematic
     - met
   * - ``out_amp_wake_overshoot``
     - out_amp output beyond its level after oe rises, codes 1 and 63, 0.5 pF and none
     - at most 37.5 mV
     - 26.56 mV
     - ff_hot
     - block bench, schematic
     - met
   * - ``vtop_wake``
     - vtop within 2 mV of its level after en rises
     - at most 3 us
     - 0.7597 us
     - ss_hot, vdd 3.0 V
     - block bench, schematic
     - met
   * - ``powerup_vout``
     - vout at code 0 from vdd settled on, in both supply orders, vcore absent for 5 us in the first
     - at most 10 mV
     - 8.079 mV
     - ss_cold
     - schematic, extracted string
     - met
   * - ``idd_off``
     - supply current into vdd and vcore after power-down, code 63, bias on its own supply
     - at most 1 uA
     - 0.06251 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``idd_off_typical``
     - supply current into vdd and vcore after power-down, code 63, typical corner
     - at most 0.1 uA
     - 0.01847 uA
     - tt
     - schematic, extracted string
     - met
   * - ``vcmp_off``
     - vcmp after power-down, code 63
     - at most 0.1 mV
     - 0.004201 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``idd_sleep``
     - supply current 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 1 uA
     - 0.0188 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``sleep_vcmp``
     - vcmp 19 to 20 us after vcore is removed with en = 1 and code 63
     - at most 0.1 mV
     - 0.001936 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``powerup_vcmp``
     - vcmp within half an LSB of vss while vdd is up and vcore is absent
     - at most 9.375 mV
     - 1.197 mV
     - ss_hot
     - schematic, extracted string
     - met
   * - ``idd_cmp``
     - supply current with en = 1 and oe = 0 at code 63, bias counted
     - at most 70 uA
     - 62.97 uA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``wake_en``
     - vout within 0.5 LSB of its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 5 us
     - 1.692 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_en_overshoot``
     - vout beyond its final level after en rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.51 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_oe``
     - vout within 0.5 LSB of its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 2 us
     - 1.77 us
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``wake_oe_overshoot``
     - vout beyond its final level after oe rises, codes 63, 1 and 0, after a long off and after off pulses of 50 and 300 ns
     - at most 37.5 mV
     - 25.31 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``turnoff_en``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before en falls, within 2 us, codes 63, 32, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.97 mV
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - missed
   * - ``turnoff_oe``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, codes 63, 1 and 0, 0.5 pF on vcmp
     - at most 9.375 mV
     - 28.88 mV
     - ss_hot, vdd 3.0 V
     - schematic, extracted string
     - missed
   * - ``turnoff_oe_mid``
     - vout apart from the pin load's own decay (100 kOhm, 10 pF, 1 us) from its level before oe falls, within 2 us, code 32, 0.5 pF on vcmp
     - at most 9.375 mV
     - 23.3 mV
     - ss_cold
     - schematic, extracted string
     - missed
   * - ``follower_stress_en``
     - largest voltage across two terminals of any output follower device beyond vdd, over the en wakes, pulses and turn-offs
     - at most 100 mV
     - 75.43 mV
     - ff_hot, vdd 3.0 V
     - schematic, extracted string
     - met
   * - ``follower_stress_oe``
     - largest voltage across two terminals of any output follower device beyond vdd, over the oe wakes, pulses and turn-offs
     - at most 100 mV
     - 74.75 mV
     - ss_cold, vdd 3.6 V
     - schematic, extracted string
     - met
   * - ``follower_stress_mid``
     - largest voltage across two terminals of any output follower device beyond vdd, while oe falls and rises at code 32
     - at most 100 mV
     - 57.67 mV
     - ss_cold
     - schematic, extracted string
     - met
   * - ``follower_stress_powerup``
     - largest voltage across two terminals of any output follower device beyond vdd, over the power-up in both supply orders and the sleep
     - at most 100 mV
     - 59.72 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vout_leak``
     - pin current at 1.2 V with the output follower off
     - at most 50 nA
     - 17.27 nA
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vout_leak_typical``
     - pin current at 1.2 V with the output follower off, typical corner
     - at most 1 nA
     - 0.02445 nA
     - tt
     - schematic, extracted string
     - met
   * - ``vcmp_inl``
     - vcmp INL, endpoint fit over codes 1 to 63, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.03215 LSB
     - ff_hot, seed 4
     - schematic, extracted string
     - met
   * - ``vcmp_dnl``
     - vcmp DNL, every corner and mismatch sample
     - at most 0.5 LSB
     - 0.009651 LSB
     - tt, seed 15
     - schematic, extracted string
     - met
   * - ``vcmp_code0``
     - vcmp at code 0
     - at most 0.1 mV
     - 0.001235 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``vcmp_settle``
     - vcmp steps 0 to 63 and 63 to 0 into 0.5 pF, to 0.5 LSB of the ideal level
     - at most 1 us
     - 0.2476 us
     - sf_hot
     - schematic, extracted string
     - met
   * - ``mode_glitch``
     - vcmp beyond its level when oe falls or rises at code 32, with 0.5 pF and with none
     - at most 9.375 mV
     - 6.918 mV
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code1``
     - vout of the code-1 macro less 1/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.02207 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code32``
     - vout of the code-32 macro less 32/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.03579 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``three_dacs_code63``
     - vout of the code-63 macro less 63/64 of vref, three macros in one deck with no nodeset
     - at least -0.5, at most 0.5 LSB
     - -0.04053 LSB
     - ff_hot
     - schematic, extracted string
     - met
   * - ``settle_skewed_31_32``
     - settling of a code 31 to 32 change to 0.5 LSB of the ideal level, 20 ns bit edges and d5 20 ns late
     - at most 1.5 us
     - 0.3298 us
     - ss_hot
     - schematic, extracted string
     - met
   * - ``settle_skewed_32_31``
     - settling of a code 32 to 31 change to 0.5 LSB of the ideal level, 20 ns bit edges and d5 20 ns late
     - at most 1.5 us
     - 0.3095 us
     - ss_hot
     - schematic, extracted string
     - met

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
floor, at most 2.16 mV (``code0`` in the results above, schematic with the
extracted string). Codes 1 to 63 follow the string.

The code can change at any time. Each level shifter opens its switches on
its fast edge and closes them on its slow one, so no two sibling switches
conduct together. In the same signoff run, on the schematic with the
extracted string, a one-LSB step at mid scale moves at most 6.785 mV beyond
its end levels (``glitch_31_32``, ss_cold, vdd 3.6 V), and a full-scale
upward step overshoots by at most 25.71 mV (``overshoot_0_63``, ff_hot, vdd
3.0 V). After a step from code 0 the output needs a dead time of about
0.1 us before it moves, because the first stage rests on its clamp at code
0 (``delay_ns_0_63`` of bench ``step`` at tt, 98.5 ns at vdd 3.0 V, ``make
datasheet`` of 2026-12-23).

While vdd is up and vcore is not, every level shifter is held at 0, so the
DAC is powered down, vcmp sits at vss, vout is held by its load and the
tree never floats. When vcore then arrives with en and oe at 1, the DAC
wakes at code 0.

With vcore up first and en and oe at 1, the en and oe level shifters follow
vdd as it ramps, so the output follower is on before its bias and its loop
work, and it drives vout far above the code-0 level until vdd is up. If the
pin must stay near vss, bring vdd up first, or hold en or oe at 0 until vdd
has settled. From the moment vdd has settled after a 10 us ramp, vout stays
within 8.08 mV (ss_cold) of vss with either supply first (own row
``powerup_vout``, limit 10 mV, bench ``powerup``, in the same signoff run).
A faster vdd ramp fails that bound: after a 1 us ramp vout is still more
than 10 mV above vss when vdd has settled, in both orders. With vdd first
the ramp couples onto the pin, which nothing drives yet, and the charge
decays through the load; with vcore first the follower has not yet pulled
the pin down (whole-DAC runs outside the sign-off, schematic cells with the
extracted string). No row of the specification bounds the pin while vdd is
below its range, and no bench of the sign-off reads vout during the ramp or
after a ramp faster than 10 us.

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
