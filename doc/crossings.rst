Crossings
=========

The locked corners leave out three crossings of the specification's ranges.
Each block's shortest bench was run once at each of them with
``make crossings`` on the schematic (the figures below are from that run).
The corners are defined in ``bench/crossings.toml``, and the run writes every
figure to ``build/crossings/crossings.csv``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Value
   * - sf, -40 C, vdd 3.6 V, vcore 1.08 V
     - level_shifter_flip
     - slowest edge (pqn falling), fastest-edge row figure, overlap of
       sibling switches, static current
     - 6.0 ns, 2.0 ns, 13 uV, 4.0 pA
   * - sf, -40 C, vdd 3.0 V, bcs passives
     - loop_ref
     - phase margin, unity-gain frequency
     - 69.7 degrees, 4.93 MHz
   * - sf, -40 C, vdd 3.0 V, bcs passives
     - loop_out
     - lowest phase margin (code 63), code 32, code 1
     - 75.4, 79.3, 93.4 degrees
   * - ff, 105 C, vdd 3.0 V
     - out_amp_floor
     - vout less vin at 0, 18.75, 37.5, 56.25 mV
     - 2.19, -0.39, -0.48, -0.52 mV
   * - ff, 105 C, vdd 3.0 V
     - out_amp_floor
     - pair saturation margin at 0 V input, smallest headroom at codes 16
       to 63, clamp current at codes 1, 32 and 63
     - 399 mV, 185 mV, 0.031 nA at most

The level shifter row comes from a later run of the same bench alone
(``tclsh scripts/run_deck.tcl bench/level_shifter_flip.sp sf_cold_hv``), made
after the level shifter gained its PMOS gate outputs.

The ss, -40 C case with bcs passives is the locked corner ss_cold, and sf at
105 C with vdd 3.0 V is the locked corner sf_hot, so neither was run again
here. The level shifter's pull-down margin at sf, -40 C, vdd 3.6 V was taken
from its block runs by narrowing both pull-downs until the latch stopped
flipping: it flips down to 1/5.3 of its width (0.38 um) and not at 0.37 um,
with the four-output shifter as with the first one. That search is not part
of ``make crossings``.

The ``loop_out`` and ``out_amp_floor`` rows were run again with ``make
crossings`` once the output follower's second circuit was in, with the
extracted string. At ff, 105 C and vdd 3.0 V the upper clamp keeps the input
pair 399 mV inside saturation at code 0, the code-0 output stays at 2.19 mV,
and codes 1 to 3 are within 0.6 mV.
