Crossings
=========

The locked corners leave out three crossings of the specification's ranges.
Each block's shortest bench was run once at each of them with
``make crossings`` on 2026-12-23, after the second circuit of the followers,
level shifters and tree was in. The run simulates the schematic of every
block, the string included, because ``scripts/run_deck.tcl`` does not read
the extracted netlist. The corners are defined in ``bench/crossings.toml``,
and the run writes every figure to ``build/crossings/crossings.csv``. It took
36 s of CPU, and no run failed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Value
   * - sf, -40 C, vdd 3.6 V, vcore 1.08 V
     - level_shifter_flip
     - slowest edge (pqn falling), slowest fast edge, overlap of sibling
       switches, static current
     - 6.0 ns, 2.0 ns, 13 uV, 4.0 pA
   * - sf, -40 C, vdd 3.0 V, bcs passives
     - loop_ref
     - phase margin, unity-gain frequency
     - 69.8 degrees, 3.14 MHz
   * - sf, -40 C, vdd 3.0 V, bcs passives
     - ref_amp_kick
     - dip and recovery within 2 mV after 0.6 pC, smallest headroom
     - 97.7 mV, 0.157 us, 579 mV
   * - sf, -40 C, vdd 3.0 V, bcs passives
     - loop_out
     - lowest phase margin (code 63), code 32, code 1
     - 76.0, 79.2, 93.2 degrees
   * - ff, 105 C, vdd 3.0 V
     - out_amp_floor
     - vout less vin at 0, 18.75, 37.5, 56.25 mV
     - 2.19, -0.39, -0.48, -0.52 mV
   * - ff, 105 C, vdd 3.0 V
     - out_amp_floor
     - pair saturation margin at 0 V input, smallest headroom at codes 16
       to 63, clamp current at codes 1, 32 and 63
     - 399 mV, 185 mV, 0.031 nA at most
   * - ff, 105 C, vdd 3.0 V
     - out_amp_step
     - settling 0 to 1 and 1 to 0, overshoot and settling 0 to 63, settling
       63 to 0
     - 0.57 us, 0.20 us, 9.0 mV and 0.75 us, 0.86 us

The ss, -40 C case with bcs passives is the locked corner ss_cold, and sf at
105 C with vdd 3.0 V is the locked corner sf_hot, so neither was run again
here. The level shifter's pull-down margin at sf, -40 C, vdd 3.6 V was taken
from its block runs by narrowing both pull-downs until the latch stopped
flipping: it flips down to 1/5.3 of its width (0.38 um) and not at 0.37 um.
That search is not part of ``make crossings``.

At ff, 105 C and vdd 3.0 V the upper clamp keeps the input pair 399 mV
inside saturation at code 0, the code-0 output stays at 2.19 mV, codes 1 to
3 are within 0.6 mV, and the follower leaves code 0 in 0.57 us. Every figure
at the crossings lies inside the limits of its row at the locked corners.
