Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan followed. The first circuit and the changes to the plan were
reviewed later (DR17, DR18 and F8 below). This table keeps each finding with
its failing case, its severity, the fix and the test or run that covers it.
Where nothing covers a finding yet, the table says so, and the item is open
in ``signoff/pending``.

Benches named below are the ``[[bench]]`` entries of
``signoff/aitstep.toml``. Rows are locked rows unless marked as the project's
own.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Code 0 at ss_hot or sf_hot, vdd 3.0 V: an output NMOS sized for the
       second pole leaves vout 15 to 50 mV above ground, so code 1 sits on
       the same floor.
     - serious
     - Output NMOS sized by the floor, now 900/0.45 um (W/L 2000) in weak
       inversion, with the upper clamp of DR15 setting the first-stage level
       at code 0.
     - Bench ``out_amp_floor`` at every corner (inputs 0, 18.75, 37.5,
       56.25 mV) with own rows ``floor`` and ``pair_saturation``; rows
       ``code0``, ``inl``, ``dnl``.
   * - DR2
     - Code 0 to 63 at ss_hot: a Miller follower with a weak-inversion pair
       slews at I_tail/Cc of 0.8 to 1.5 V/us and misses 1.5 us.
     - serious
     - The first stage slews at 5 uA over 2.4 pF, about 2 V/us, just below
       the output node, and the pair runs at gm/Id near 20 to keep the
       unity-gain frequency at 3.2 to 6.5 MHz from code 16 up.
     - Row ``settle`` at every corner and both supply ends; bench ``step``
       also prints ``slew_v_per_us_0_63`` and ``delay_ns_0_63``.
   * - DR3
     - A level shifter that cannot flip at sf, -40 C, vdd 3.6 V, vcore
       1.08 V passes every DC row and a settle time taken against the final
       value.
     - serious
     - settle_us is taken against the ideal 1.18125 V and voided more than
       4 LSB away; a transfer run is void unless every b and bn is within
       10 % of its rail.
     - Row ``settle``; the bit check of ``scripts/transfer.tcl`` and its tests
       (``bits-stuck``, ``bits-inverted``, ``step-stuck``). The planted fault
       ``narrow_pull_downs`` draws both pull-downs 0.5 um wide, and own row
       ``shifter_turnoff`` (bench ``level_shifter_flip``) catches it at
       ss_cold, ss_hot and sf_hot while the latch still flips at every
       locked corner. The row ``settle`` cannot catch this fault, because a
       pull-down that still flips leaves the step inside 1.5 us and one that
       cannot flip voids the step run. The crossing sf, -40 C, vdd 3.6 V,
       vcore 1.08 V was run on bench ``level_shifter_flip`` (Crossings).
   * - DR4
     - 31 to 32: make-before-break at every tree level shunts the string,
       vtop falls and vout glitches for hundreds of ns.
     - moderate
     - A switch turns off on the edge of the latch node that a pull-down
       drives and turns on only after the latch has flipped, 3 to 9 ns
       later. The PMOS halves have their own gate lines (DR18).
     - Own row ``break_before_make`` (bench ``step``, b and bn of a level
       never both above vdd/2) and own rows ``shifter_overlap``,
       ``shifter_overlap_p`` and ``shifter_overlap_switch``; bench ``step``
       prints ``glitch_mv_31_32`` and the vtop dip of that step at every
       corner. The nets that a top-level check of every sibling pair must
       watch are b0 to b5, bn0 to bn5, pb0 to pb5 and pbn0 to pbn5 in
       ``aitstep_core``.
   * - DR5
     - vdd up before vcore: both latch nodes rise, every switch opens and
       vsel floats.
     - moderate
     - Weak keeper and two 10 fF capacitors put the latch in the code-0
       state while vcore is absent.
     - Bench ``level_shifter_powerup`` (both supply orders) with own rows
       ``powerup_code0`` and ``powerup_code0_p`` at every corner. The whole-DAC power-up transient at
       ss_cold and ff_hot is not built yet (open).
   * - DR6
     - The technique's margin and the code-0 floor are worst hot, and phase
       margin with cap_bcs; the first corners had neither.
     - moderate
     - Corners locked as sf_hot and ss_cold with bcs passives.
     - Every locked row at the locked corners. The crossings outside CI
       were run once with ``make crossings`` (doc/crossings.rst); there the
       pair sits 4.9 mV inside triode at code 0 at ff, 105 C, vdd 3.0 V,
       which is open under own row ``pair_saturation``.
   * - DR7
     - The same 30 seeds at five corners must all pass, so a 3 sigma budget
       fails one change in thirteen.
     - moderate
     - Random terms at 3.6 sigma; out_amp pair 200 um2 and mirror 100 um2
       a device (0.68 to 0.77 mV sigma over 30 seeds at each corner, bench
       ``out_amp_floor`` at code 3); ref_amp pair 240 um2 and mirror 100 um2
       a device (0.80 mV at tt).
     - Row ``offset_mid`` with 30 seeds at every corner. The 300-sample run
       at tt is not made yet (open).
   * - DR8
     - loop_out named no code; at code 63 the output device carries least
       current, and the mirror pole and zero were not counted.
     - moderate
     - loop_out runs at code 63 and also at 48, 32, 16 and 1, and pm_deg is
       the lowest margin.
     - Row ``pm_out``; ``pm_code1_deg`` is printed. The split of p2 against
       f_u is not extracted separately.
   * - DR9
     - A step draws charge from the string and vtop dips and recovers at
       the ref_amp's speed.
     - moderate
     - A recovery line in the settling budget.
     - Bench ``step`` prints ``vtop_dip_mv_0_63`` and
       ``vtop_recover_us_0_63``; bench ``ref_amp_kick`` with own row
       ``vtop_recovery``.
   * - DR10
     - Near code 0 the output NMOS is in triode and the loop slows by 3 to
       5 times.
     - moderate
     - Falling and bottom steps recorded; the model takes three time
       constants.
     - Bench ``step`` prints ``settle_us_63_0``. The steps 0 to 1 and 1 to 0
       and the model are not built yet (open).
   * - DR11
     - Figures that pass by sign, by phase wrap or after a failed operating
       point.
     - moderate
     - Absolute maxima, unwrapped phase with sign, gain and single-crossing
       checks, void runs.
     - ``tests/measure.test``: ``transfer-bow-positive``,
       ``transfer-bow-negative``, ``pm-45``, ``pm-minus-20``,
       ``pm-negative-gain``, ``pm-two-crossings``, ``log-transient-op`` and
       the others.
   * - DR12
     - Link resistance of the drawn string is invisible to capacitance-only
       extraction.
     - moderate
     - Equal links, printed squares and vias, a checked tap-error script.
     - Nothing yet, because the string is not drawn (open).
   * - DR13
     - No CPU budget for CI.
     - moderate
     - A transfer run takes at most 40 s of CPU; CI wall time recorded.
     - The transfer run takes 68 s of CPU at tt (``time signoff sim
       signoff/aitstep.toml transfer --corner tt``), so the budget is missed
       (open). ``.ci/run`` prints its wall time: 1672 s and 1801 s in two runs on
       8 cores on 2026-12-22, at the specification's aim of 30 minutes.
   * - DR14
     - SOA values of 3.0 and 1.6 V in the hv model cards.
     - no fault
     - None needed; the checks are off in the cards and no terminal pair
       sees more than vdd.
     - No automated check. The level shifter's inner nodes were read from
       its block runs (21 mV above vdd and 80 mV below vss at most).
   * - R2.1
     - Mid code: the string and tree resistance into the pair's gate
       capacitance adds a pole that could cost 10 to 14 degrees.
     - moderate
     - loop_out drives the follower through the real string and tree at
       codes 1, 16, 32, 48 and 63 and reports the lowest margin.
     - Row ``pm_out``. At tt code 32 gives 74.7 degrees and code 63 gives
       73.2 degrees, so the case did not hold for this follower.
   * - DR15
     - Code 0 held, then code 1: with a negative offset the first-stage
       output climbs to 1.2 to 1.35 V at code 0, and the step to code 1
       takes 2.0 to 3.0 us.
     - serious
     - Output NMOS 900/0.45 um, an upper clamp that compares a copy of an
       output finger with 1.75 uA and sinks only the excess from the
       first-stage output, and a 200/1 um pair at gm/Id near 20.
     - Bench ``out_amp_step`` with own row ``settle_block_0_1`` (30 seeds at
       every corner) and bench ``out_amp_floor`` with own rows ``floor``,
       ``pair_saturation`` and ``clamp_leak`` (the clamp's current at codes
       1, 32 and 63, 30 seeds at every corner).
   * - DR16
     - Code 0 to 63 at ss_cold: the first stage slews faster than the output
       node, the output NMOS turns off and vout overshoots by 278 mV.
     - serious
     - No lower clamp. The 5 uA tail over 2.4 pF makes the first stage the
       slew limit, and the loop keeps at least 73 degrees of phase margin.
     - Bench ``out_amp_step`` prints ``overshoot_block_0_63_mv`` and
       ``settle_block_63_0_us``; row ``pm_out``; own row
       ``out_amp_headroom`` (bench ``out_amp_floor``, codes 16 to 63). The
       top-level overshoot rows belong to bench ``step``.
   * - DR17
     - Every code change dips vtop by 32 to 72 mV, and vout glitches by 15
       to 23 mV on 31 to 32 (tree part; the reference follower has its own
       fix).
     - moderate
     - The two halves of a transmission gate switch on the same edge, so
       their gate charge cancels on the tap. The switch turns on sooner
       after its sibling turns off, and levels 0 and 1 use 0.5 um devices.
     - Bench ``step`` prints ``glitch_mv_31_32``, ``glitch_mv_32_31`` and
       ``vtop_dip_mv_31_32`` at every corner and both supply ends.
   * - DR18
     - On every change of a bit that drives transmission gates, both PMOS
       halves of a sibling pair conduct for 10 to 12 ns.
     - moderate
     - Each level shifter drives pq and pqn for the PMOS gates, which rise
       fast and fall slowly.
     - Own rows ``shifter_fall_p``, ``shifter_fall_pn``,
       ``shifter_overlap_p``, ``shifter_overlap_switch`` and
       ``powerup_code0_p`` (benches ``level_shifter_flip`` and
       ``level_shifter_powerup``).
   * - F8
     - At level 5 the siblings are an NMOS switch and a transmission gate,
       and a check of like gate types cannot see that pair.
     - minor
     - A switch conducts while its NMOS gate is above vdd/2 or its PMOS
       gate is below vdd/2, and no two siblings may conduct at once.
     - Own row ``shifter_overlap_switch`` on the shifter outputs. Row
       ``break_before_make`` still watches b and bn only (open until the
       step bench watches every sibling pair).
