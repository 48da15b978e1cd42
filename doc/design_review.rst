Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan followed (R2). The first circuit was then reviewed by reading its
netlists and the waveforms of its runs (DR15 to DR20). The changes that
answer those findings alter the output stage, the reference follower's load
and the level shifter's outputs, so the changed plan was given, with the
specification, to one reviewer who had no part in it. That review worked
the change by hand and with short runs of the followers alone at the five
locked corners, and found the faults R3.1 to R3.8. The plan was changed where
they held, before the blocks were built.

This table keeps each finding with its failing case, its severity, the fix
and the test or run that covers it. Benches named below are the
``[[bench]]`` entries of ``signoff/aitstep.toml`` and
``signoff/string64.toml``. Rows are locked rows unless marked as the
project's own. Figures are from ``signoff run`` of both configurations on
2026-12-23 (schematic cells with the extracted string) unless a row names
another run. The figures of DR29 to DR35 and R4.1 come from the .ci/run of
commit 024e1d2, after the modes were added, and the figures of the rows
above them are from the run before the modes.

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
     - Row ``settle`` at every corner and both supply ends (0.955 us at
       ss_hot, vdd 3.0 V); bench ``step`` also prints
       ``slew_v_per_us_0_63`` and ``delay_ns_0_63``.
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
     - Own row ``break_before_make`` (bench ``step``, no two siblings of any
       level on together by their NMOS or PMOS gates, 0.0025 of vdd at
       most) and own rows ``shifter_overlap``, ``shifter_overlap_p`` and
       ``shifter_overlap_switch``; own rows ``glitch_31_32`` and
       ``glitch_32_31`` (6.785 and 0.6033 mV at most, CI run of
       2026-12-24 on commit d01a5f6).
   * - DR5
     - vdd up before vcore: both latch nodes rise, every switch opens and
       vsel floats.
     - moderate
     - Weak keeper and two 10 fF capacitors put the latch in the code-0
       state while vcore is absent.
     - Bench ``level_shifter_powerup`` (both supply orders) with own rows
       ``powerup_code0`` and ``powerup_code0_p`` at every corner. Bench
       ``powerup`` runs the whole DAC at every corner in both orders (vdd
       first with vcore absent for 5 us, and vcore first), with own rows
       ``powerup_vout`` (8.08 mV at ss_cold) and ``powerup_tree`` (no two
       sibling switches on together, 1.1e-05 of vdd at ss_hot), in the CI
       run that the datasheet's results table names.
   * - DR6
     - The technique's margin and the code-0 floor are worst hot, and phase
       margin with cap_bcs; the first corners had neither.
     - moderate
     - Corners locked as sf_hot and ss_cold with bcs passives.
     - Every locked row at the locked corners. The crossings outside CI
       were run again with ``make crossings`` after the second circuit
       (Crossings); every figure there lies inside the limits of its row,
       and at ff, 105 C, vdd 3.0 V the pair keeps 399 mV of saturation
       margin at code 0.
   * - DR7
     - The same 30 seeds at five corners must all pass, so a 3 sigma budget
       fails one change in thirteen.
     - moderate
     - Random terms at 3.6 sigma; out_amp pair 200 um2 and mirror 100 um2
       a device (0.68 to 0.77 mV sigma over 30 seeds at each corner, bench
       ``out_amp_floor`` at code 3); ref_amp pair 240 um2 and mirror 100 um2
       a device (0.80 mV at tt).
     - Row ``offset_mid`` with 30 seeds at every corner (-1.98 mV at
       ff_hot). ``make offset300`` over 300 seeds at tt gave a mean of
       -0.46 mV, a sigma of 0.91 mV and a worst sample of -3.49 mV
       (Mid-code offset over 300 seeds).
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
     - Own row ``vtop_recovery`` on bench ``step`` (0.246 us at ss_hot);
       bench ``step`` also prints ``vtop_dip_mv_0_63``.
   * - DR10
     - Near code 0 the output NMOS is in triode and the loop slows by 3 to
       5 times.
     - moderate
     - Falling and bottom steps recorded; the model takes three time
       constants.
     - Own rows ``settle_0_1``, ``settle_1_0`` and ``settle_63_0`` on
       bench ``step`` at both supply ends (0.708, 0.234 and 1.074 us, all at
       ss_hot). Bench ``model`` fits a time constant for codes 1 to 3, 4 to
       31 and 32 to 63, one for leaving code 0 and one for settling onto it,
       from block steps of the output follower. At tt the model settles in
       0.783, 0.380, 0.130 and 1.035 us (0 to 63, 0 to 1, 1 to 0, 63 to 0)
       against 0.764 to 0.786, 0.362 to 0.421, 0.134 to 0.138 and 0.829 to
       0.842 us on the transistors (bench ``step`` at tt, both supply ends,
       ``make datasheet`` of 2026-12-23). Own rows ``model_settle_0_63`` and
       ``model_settle_0_1`` hold the model to 1.5 us, and the planted fault
       ``long_tail_mirror`` fails the first through the block runs.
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
     - ``layout/string64.tcl`` draws every link 2 um wide and 167.8 um
       long with 16 via2 cuts at each corner and writes them to
       ``build/layout/string64.links``. ``scripts/links.tcl`` turns them into
       own row ``link_error`` (6e-14 LSB, bench ``links`` of the string's
       configuration), after it checks the report against the extracted
       chain of units. Tests ``link-growing`` (0.096 LSB bow),
       ``link-one-long`` and ``links-script-one-long`` (a link 2000 squares
       long fails 0.02 LSB).
   * - DR13
     - No CPU budget for CI.
     - moderate
     - A transfer run takes at most 40 s of CPU; CI wall time recorded.
     - The transfer run takes 13.9 s of CPU at tt (``time signoff sim
       signoff/aitstep.toml transfer --corner tt --samples 0``), see DR20.
       ``.ci/run`` prints its wall time and its total CPU time.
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
       every corner, 0.899 us at ss_hot) and bench ``out_amp_floor`` with
       own rows ``floor``, ``pair_saturation`` and ``clamp_leak`` (the
       clamp's current at codes 1, 32 and 63, 30 seeds at every corner);
       own rows ``settle_0_1``, ``settle_1_0`` and ``settle_63_0`` on bench
       ``step`` at both supply ends.
   * - DR16
     - Code 0 to 63 at ss_cold: the first stage slews faster than the output
       node, the output NMOS turns off and vout overshoots by 278 mV.
     - serious
     - No lower clamp. The 5 uA tail over 2.4 pF makes the first stage the
       slew limit, and the loop keeps at least 73 degrees of phase margin.
     - Own rows ``overshoot_0_63`` (25.71 mV at ff_hot, vdd 3.0 V, CI run
       of 2026-12-24 on commit d01a5f6) and ``overshoot_0_31`` on bench
       ``step``; bench ``out_amp_step`` prints ``overshoot_block_0_63_mv``;
       row ``pm_out`` (73.6 degrees at ff_hot); own row
       ``out_amp_headroom`` (bench ``out_amp_floor``, codes 16 to 63).
   * - DR17
     - Every code change dips vtop by 32 to 72 mV, and vout glitches by 15
       to 23 mV on 31 to 32 (tree part; the reference follower has its own
       fix).
     - moderate
     - The two halves of a transmission gate switch on the same edge, so
       their gate charge cancels on the tap. The switch turns on sooner
       after its sibling turns off, and levels 0 and 1 use 0.5 um devices.
     - Own rows ``glitch_31_32`` and ``glitch_32_31`` (6.785 mV at ss_cold
       and 0.6033 mV at ss_hot, both at vdd 3.6 V, CI run of 2026-12-24 on
       commit d01a5f6) and ``vtop_recovery`` (0.246 us at ss_hot, with the
       5 pF decoupling of the reference follower's part) on bench ``step``
       at every corner and both supply ends.
   * - DR18
     - On every change of a bit that drives transmission gates, both PMOS
       halves of a sibling pair conduct for 10 to 12 ns.
     - moderate
     - Each level shifter drives pq and pqn for the PMOS gates, which rise
       fast and fall slowly.
     - Own rows ``shifter_fall_p``, ``shifter_fall_pn``,
       ``shifter_overlap_p``, ``shifter_overlap_switch`` and
       ``powerup_code0_p`` (benches ``level_shifter_flip`` and
       ``level_shifter_powerup``), and ``break_before_make`` on bench
       ``step``, which judges both senses.
   * - DR19
     - ff_hot: the output-side mirror device of ref_amp (3/16 um) has 99 mV
       between Vds and Vdsat.
     - moderate
     - A 10/10 um mirror; the output source doubles to 40 uA with a 64/2 um
       output NMOS, Cc 2.2 pF and 15.5 kOhm for the 5 pF of DR17.
     - Own row ``ref_amp_headroom`` on bench ``ref_amp_kick`` (358 mV at
       ff_hot) and own row ``out_amp_headroom`` on bench ``out_amp_floor``
       (186 mV at ff_hot, codes 16 to 63, output NMOS left out); row
       ``pm_ref`` (68.9 degrees at ff_hot).
   * - DR20
     - CI needs about 12,900 CPU seconds, 12,340 of them in 155 transfer runs
       of 80 s, near the two-hour limit on 2 cores.
     - moderate
     - One warm DC sweep through the codes in Gray order, nine points a move,
       with hint sources that pull the flipping level shifter along its ramp
       and carry no current at the measured points; KLU in every run.
     - One transfer run takes 4,110 Newton iterations and 13.9 s of CPU at
       tt. ``.ci/run`` prints its wall and total CPU time: 487 s and 3,083 s
       on 8 cores on 2026-12-23 with the model bench and its fault, which
       is about 26 minutes on 2 cores. With the modes, .ci/run of commit
       024e1d2 took 1,055 s and 6,007 s, about 50 minutes on 2 cores.
       Design note "Transfer run CPU time" records the attempts.
   * - R3.1
     - Lower clamp 0.2 V below the code-63 level of the first-stage output:
       the step 0 to 63 still overshoots 40 to 73 mV, and the clamp leaks
       66 to 68 nA at code 63 at the hot corners.
     - serious
     - No lower clamp; the first stage is the slew limit instead (DR16).
     - Own rows ``overshoot_0_63`` (25.71 mV at ff_hot, vdd 3.0 V, CI run
       of 2026-12-24 on commit d01a5f6) and ``overshoot_0_31`` on bench
       ``step``, ``clamp_leak`` (0.064 nA at most).
   * - R3.2
     - The planned upper clamp left a code-0 floor of 3.5 to 5.0 mV against
       the 3 mV row.
     - moderate
     - The clamp sinks only the excess over its reference current.
     - Own row ``floor`` (2.52 mV at ff_hot).
   * - R3.3
     - The planned PMOS upper clamp could not be biased: its gate sat at
       -46 to -1 mV at ss_cold, tt and ff_hot.
     - serious
     - A current comparator: an NMOS copy of an output finger against
       1.75 uA, whose excess a PMOS and an NMOS mirror sink from the
       first-stage output.
     - Own rows ``settle_block_0_1`` (0.899 us), ``settle_0_1`` (0.708 us)
       and ``pair_saturation`` (311 mV at sf_hot).
   * - R3.4
     - A small replica sits 14 to 26 mV below the output device and adds
       36 mV at 3.6 sigma, so the code-1 leak reaches about 200 nA on a bad
       seed.
     - moderate
     - The comparator clamp carries no current below its threshold; the
       leak is judged on 30 seeds.
     - Own row ``clamp_leak`` with 30 seeds at every corner.
   * - R3.5
     - ff_hot: the 10/10 um out_amp mirror keeps only 44 mV of saturation
       margin at code 63.
     - moderate
     - A 20/5 um mirror.
     - Own row ``out_amp_headroom`` (186 mV at ff_hot).
   * - R3.6
     - The plan's swing of the first-stage output between codes 63 and 1
       (35 mV) is 51 to 83 mV in simulation.
     - minor
     - Figures corrected in the changed plan.
     - Bench ``out_amp_floor`` prints ``rise0_mv`` to ``rise3_mv``.
   * - R3.7
     - The supply table left out the 10 uA of bias outputs.
     - minor
     - Line restored; about 117 uA at tt.
     - Rows ``idd`` (114.9 uA at tt) and ``idd_corners`` (115.9 uA at
       ff_hot); the bias input is drawn from vdd in bench ``supply``.
   * - R3.8
     - At level 5 the siblings are an NMOS switch and a transmission gate,
       and a check of like gate types cannot see that pair.
     - minor
     - A switch conducts while its NMOS gate is above vdd/2 or its PMOS
       gate is below vdd/2, and no two siblings may conduct at once.
     - Own row ``break_before_make`` on bench ``step`` watches b, bn, pb and
       pbn of every level (0.0025 of vdd at most) and own row
       ``powerup_tree`` the same during power-up; own row
       ``shifter_overlap_switch`` on the shifter outputs. Tests
       ``tree-overlap-mixed`` and ``tree-overlap-level5``.
   * - DR21
     - The one-row string filled from the centre outward bows by 0.08 LSB
       under a quadratic gradient, and no check looks at placement.
     - serious
     - A compact two-dimensional array with point-mirrored pairs.
     - Not yet built. The string is still drawn in one row.
   * - DR22
     - The string takes 32,800 um2 and its taps leave from the middle of the
       block.
     - serious
     - The compact array with the taps along one edge.
     - Not yet built.
   * - DR23
     - The link check reads the layout script's own report, not the GDS.
     - moderate
     - Measure the links from the GDS with the klayout module.
     - Not yet built. Own row ``link_error`` still reads the script's report.
   * - DR24
     - 198 extracted resistor-body nets touch no device.
     - moderate
     - Give each body its terminal, and judge the extraction for floating
       nets.
     - Not yet built.
   * - DR25
     - ``model_inl`` passes a model with an offset of 10 mV or a gain error
       of 5 %.
     - serious
     - Rows on the model's absolute level, code-0 level and mid-code offset.
     - Not yet built.
   * - DR26
     - Away from tt the model's settle times miss the transistors'.
     - serious
     - Separate dead times, the code-0 time constant near code 0 only, a fit
       at every corner.
     - Not yet built.
   * - DR27
     - Reversed worst-picks in the post scripts pass every test.
     - serious
     - Every worst-pick in a tested procedure.
     - Not yet built for ``scripts/loop.tcl`` and ``scripts/model.tcl``. The
       picks added with the modes have tests with unequal values in both
       orders: ``largest-both-orders``, ``kick-both-orders``,
       ``hints-largest-both-orders``, ``powerup-script-worst-both-orders``,
       ``powerup-script-stress-both-orders``, ``modes-script-worst-forward``
       and ``modes-script-worst-reverse`` (wakes, kicks and vcmp settles in
       both orders), the wake guard at 3.8 and 4.2 LSB, ``vcmp_code0`` apart
       from vout's code 0, and excursions below zero (DR40).
   * - DR28
     - The SFDR figure is the 6-bit quantisation alone.
     - moderate
     - Oversample the model's output.
     - Not yet built.
   * - DR29
     - A 3.6 sigma shift of the minimum-size clamp trip device moves the
       code-0 floor past 3 mV.
     - minor
     - XMC 1.2/0.9 um and XPR 2.8/8 um, four times the area at the same
       ratio and current.
     - Own row ``floor`` now runs 30 seeds at every corner (2.75 mV at ss_cold, seed 20).
   * - DR30
     - ``out_amp_headroom`` leaves out codes 0 to 15, the tail and XMP2; a
       comment of the reference follower overstates its output pole; the
       transfer bench's hint sources are ideal elements.
     - minor
     - The headroom row covers codes 0 to 63 for XMB, XMT, XMP1, XMP2, XMN1,
       XMN2 and XMS. The clamp's devices sit off or in triode below the trip
       by design and the mode switches are off, so they are left out. The
       comment now gives about three times the crossover. The bench says
       where the hints stand, saves each hint's current, and the transfer
       run is void if they add up to more than 1 pA at a measured point.
     - Own row ``out_amp_headroom`` (185.8 mV at ff_hot, codes 0 to 63). ``hint_max_a`` of bench
       ``transfer`` is 0 at every corner; tests ``transfer-script-hint-current``,
       ``transfer-script-hint-limit``, ``hints-over-limit``.
   * - DR31
     - With en = 1 the host removes vcore, the shifters hold their state on
       leakage and the DAC keeps drawing 115 uA.
     - serious
     - One vcore detector (about 18 nA at tt) drives a reset NMOS in each of
       the eight shifters.
     - Own rows ``idd_sleep`` and ``sleep_vcmp`` (bench ``powerup``, a third
       DAC that loses vcore at code 63 with en = 1), ``sleep_code0`` and
       ``detector_standing`` (bench ``level_shifter_sleep``),
       ``powerup_vcmp``. ``idd_sleep`` is 0.018 uA at ff_hot, ``sleep_vcmp`` 2.4 uV, ``sleep_code0`` 1.06 us at ss_cold, ``detector_standing`` 43.7 nA at ff_hot and 18.3 nA at tt, and ``powerup_vcmp`` 1.20 mV at ss_hot.
   * - DR32
     - Pulling x to vss in a few ns kicks vcmp by 21 mV when oe falls.
     - serious
     - The tail and the output source follow ib through a 250 kOhm filter
       and x is pulled down by a weak NMOS with a slowed gate.
     - Own rows ``mode_glitch`` (bench ``modes``, code 32, with 0.5 pF and
       without) and ``out_amp_kick_fall`` and ``out_amp_kick_rise`` (bench
       ``out_amp_mode``, codes 1, 32 and 63). ``mode_glitch`` is 6.87 mV at ff_hot, ``out_amp_kick_fall`` 8.57 mV at ss_cold and ``out_amp_kick_rise`` 9.13 mV at ff_hot.
   * - DR33
     - The output NMOS leaks 17.6 nA into the pin at ff_hot when off.
     - moderate
     - Pin leakage limits of 50 nA at every corner and 1 nA at tt, given in
       the datasheet.
     - Own rows ``vout_leak`` and ``vout_leak_typical`` (bench ``standby``).
       17.8 nA at ff_hot and 0.27 nA at tt. The planted fault ``enable_gate_on_en`` (the enable gate's
       second input on en) fails ``vout_leak``.
   * - DR34
     - In the comparator-only mode the DAC draws 63.3 uA at ff_hot, and an
       ib_out switch on en alone would add 5 uA.
     - moderate
     - ib_out has two series switches, on en and on oe.
     - Own row ``idd_cmp`` (bench ``standby``). 63.0 uA at ff_hot.
   * - DR35
     - The drawn core does not fit as planned; the wake overshoots; the bias
       source leaks into the power-down figure; a comparator's kick is
       unbounded.
     - serious
     - Drawn core replanned; wake rows carry the 2 LSB overshoot; the bias
       has its own supply in the power-down bench; the port table bounds the
       kickback at 5 fC.
     - The drawn core is not yet built. Own rows ``wake_en``,
       ``wake_en_overshoot``, ``wake_oe`` and ``wake_oe_overshoot`` (benches
       ``wake`` and ``modes``), ``idd_off`` and ``idd_off_typical`` (bench
       ``standby``). ``wake_en`` is 2.30 us at ss_hot (vdd 3.6 V) with 11.6 mV of overshoot, ``wake_oe`` 2.147 us at ss_hot with 12.4 mV of overshoot at ss_cold, ``idd_off`` 0.062 uA at ff_hot and 0.018 uA at tt. ``wake_oe`` is missed and stands in the open
       list (design note "Output follower wake").

The built circuit departs from the Modes section of the plan in its output
follower (one enable gate of en and oe, a filter on the gates of the tail
and the output source, a timed charge into the first-stage output on wake
and a balance charge on vout) and in the form of the vcore detector. The
changed plan was given, with the specification, to one reviewer who had no
part in it, after the first cut had been built and simulated. That review
worked the cases by hand, ran no simulation, and found R4.1 and R4.2.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - When on falls, the tail follows its 0.25 us gate filter from a
       0.45 V overdrive and falls from 90 to 10 % in about 70 ns, far faster
       than the planned 0.3 to 0.5 us, and no single RC meets both the
       turn-off and the 2 us wake. The kick on vcmp was estimated at about
       0.6 LSB.
     - moderate
     - Different turn-off and turn-on, a small current raising the filtered
       gate on turn-off and a switch tying it to ib on wake. Not built.
     - Own row ``mode_glitch`` measures the kick (6.87 mV at ff_hot, inside
       9.375 mV) and ``out_amp_kick_rise`` (9.13 mV at ff_hot in a
       ``signoff sim`` of bench ``out_amp_mode``), so the estimate did not
       hold. The 2 us wake is missed (``wake_oe`` in the open list, design
       note "Output follower wake"). The asymmetric gate is the next
       attempt.
   * - R4.2
     - The wake charge is 3.4 pC at 3.0 V and 4.3 pC at 3.6 V, not the
       1.4 pC the cell's comment gave, with 12 to 15 uA at its peak.
     - minor
     - The comment gives the charge and its peak current.
     - ``ip/out_amp.sp``. Whether XMP1 stays saturated while x is lifted on
       wake at ff_hot is not judged by any row.

The review also named cases that no row covers: short en or oe pulses,
which leave the filter and the wake charge partly discharged, the bump on
vout when the follower turns off, and a vcore that rests near 0.6 V, where
the detector has no hysteresis. They are not simulated.

The modes as built were reviewed after they landed, with runs of the mode
benches and of cases of their own at ss_hot, ff_hot and ss_cold (Review of
the modes as built). Its findings on the output follower, DR36, DR37 and
DR43 to DR46, share one cause, the wake by timed charges. DR38 to DR42 belong
to the level shifters, the vcore detector, the macro's operating point and
the modes' evidence.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR36
     - ``powerup_vout`` reads 30.4 mV at ss_cold, met at 2.57 mV before the
       modes, and stands in the open list; ``wake_oe`` reads 2.147 us at
       ss_hot.
     - serious
     - A follower switched by state (design notes "Output follower switched
       by state" and "Operating point with the switched follower"), now in
       the top cell.
     - Own rows ``powerup_vout`` (bench ``powerup``) and ``wake_oe`` (bench
       ``wake``), at the five corners and, for ``wake_oe``, both supply
       ends, out of the open list: 8.08 mV (ss_cold) and 1.77 us (ss_hot, vdd 3.0 V),
       CI run of 2026-12-24 on commit d01a5f6.
   * - DR37
     - Supply to vout at ss_hot, 100 kHz: 37.1 dB at code 1 and 38.6 dB at
       code 63, against 43.9 dB and more before the modes.
     - serious
     - The redesign adds no capacitor from a node held at vdd to x or the
       pin.
     - An AC run of the supply to vout at ss_hot, vdd 3.0 V, with the pin
       load and 0.5 pF on vcmp (exploratory deck outside the project,
       schematic cells and schematic string): 51.4, 40.1 and 44.5 dB at
       codes 1, 32 and 63 at 100 kHz, against 37.1, 42.1 and 38.6 dB with
       the follower of the modes; vcmp alone gives 50.7, 39.9 and 44.0 dB
       there. No row yet; the supply-rejection bench is not built.
   * - DR38
     - Three DACs in one deck fail their operating point at tt, and every
       whole-DAC bench sets a nodeset inside the macro.
     - serious
     - The output follower's enable gate now reads the shifters'
       complements, which gmin stepping finds at their level from its first
       steps, and every stack node of the follower is held at a rail
       (design notes "Operating point with the switched follower" and "The
       macro in an integrator's deck"). No bench sets a nodeset inside the
       macro, and each whole-DAC bench is void when its log shows an
       aborted analysis or the transient fallback.
     - Own rows ``three_dacs_code1``, ``three_dacs_code32`` and
       ``three_dacs_code63`` (bench ``three_dacs``, no nodeset) and
       ``settle_skewed_31_32`` and ``settle_skewed_32_31`` (bench
       ``skewed_step``), at the five corners. In ``signoff sim`` runs of
       both benches (schematic cells with the extracted string, nominal
       devices) the three macros read within 0.041 LSB of their codes
       (ff_hot), and the skewed changes settle in 0.33 us at most
       (ss_hot). A new vcore detector must keep this (design note "The
       macro in an integrator's deck").
   * - DR39
     - With en of the sleeping DAC tied to vss, ``idd_sleep`` and
       ``sleep_vcmp`` are met, and the level-shifter power-up and sleep
       benches take their operating point from ngspice's transient
       fallback at ss_cold.
     - moderate
     - The power-up bench measures the sleeping DAC in the last microsecond
       before vcore falls, and the run is void unless it drew at least
       80 uA from vdd and held vcmp within 2 LSB of code 63. The two
       level-shifter benches start from zero with ``uic`` (design note
       "Sleep rows of a DAC that never turned on").
     - Bench ``powerup``: 103.4 to 105.3 uA with vcmp at 1.1811 to
       1.1812 V at the five corners at 3.3 V. A copy of the bench with en
       of that DAC tied to vss is void at tt, where it draws 62.6 uA with
       vcmp at 0 V. The rows of both level-shifter benches are unchanged at the
       five corners except at ss_cold, where ``detector_standing`` moves
       from 3.24 to 3.05 nA and ``sleep_code0`` from 1.0594 to 1.0590 us.
   * - DR40
     - The tests pass with the modes script taking the first or the last
       figure of a group, the vcmp settle or the code-0 vcmp read from
       vout, the low side of the power-up excursions dropped, or the
       wake's 4 LSB guard at 8 LSB.
     - moderate
     - Script cases with unequal wakes, kicks and settles in both orders,
       vcmp apart from vout, a code-0 vcmp apart from vout's, excursions
       below zero and wakes that settle 3.8 and 4.2 LSB from their code.
       The power-up excursion and the worst of the two orders come from
       procedures of the measurement library. The test runner exited with
       0 on failed tests and now exits with 1.
     - Each of those slips, and eight more on the same figures and on the
       awake check, applied to a copy of the scripts, fails at least one
       test.
   * - DR41
     - The datasheet's results table is from a run before the modes, and
       the modes table calls every figure schematic with the extracted
       string.
     - moderate
     - The README's and the datasheet's results tables are written by
       ``scripts/results_table.tcl`` from the reports of the CI run named
       above them, with a source column that names the block benches and
       the model. DR5's and DR27's covers are brought up to that run.
     - The tables of the datasheet and the README.
   * - DR42
     - The level shifters sit mid-rail and draw up to 1.15 mA while vcore
       rests between the detector's release and their flip level.
     - serious
     - Not in the cells yet. A detector with a weak five-device sense
       stack, forty load devices and a hold device that trips at 0.86 to
       0.99 V with 55 to 90 mV of hysteresis (flip levels 0.65 to 0.82 V),
       and shifters whose set-side inverter is cut and parked while reset,
       were drawn and run at four corners (exploratory decks, schematic).
       Their vcore sweep could not run at ss_cold, where the DC sweep from
       0 V falls back to ngspice's transient operating point with the old
       cells as well, and the longer load doubled the whole DAC's
       operating-point iterations.
     - Open, in ``signoff/pending`` (keys ``vcore_rest`` and
       ``shifter_reset_fault``).
   * - DR43
     - vout jumps by up to 145 mV at turn-off, and no row measures it.
     - serious
     - In the redesign the source and the sink stop within a few ns, and
       the held input and the Miller T-switch keep x off the pin.
     - Own rows ``turnoff_en``, ``turnoff_oe`` (bench ``wake``, codes 0, 1
       and 63, and code 32 for en) and ``turnoff_oe_mid`` (bench
       ``modes``, code 32): 28.97 mV (ss_hot, vdd 3.0 V), 28.88 mV (ss_hot, vdd
       3.0 V) and 23.3 mV (ss_cold), all missed against 9.375 mV and in the open
       list with their cause (W1, W2).
   * - DR44
     - An off pulse of 50 or 300 ns makes the wake overshoot by 115 and
       134.5 mV.
     - serious
     - Every wake of the redesign passes through the settled code-0 state.
     - Own rows ``wake_en``, ``wake_oe``, ``wake_en_overshoot`` and
       ``wake_oe_overshoot`` (bench ``wake``) after a long off and after
       off pulses of 50 and 300 ns: overshoot at most
       25.5 mV (en) and 25.3 mV (oe), both at ff_hot, vdd 3.0 V.
   * - DR45
     - The wake at code 0 is ``powerup_vout``, and ``wake_en`` does not
       judge code 0.
     - serious
     - As DR36.
     - The wake rows take codes 0, 1 and 63, and ``powerup_vout`` holds.
   * - DR46
     - The clamp node is pumped 0.55 to 0.62 V above vdd at turn-off, and two
       devices see 3.8 to 4.1 V.
     - moderate
     - Every node of the redesign is held at a rail while off, the two
       switches of the push and of the comp sink are turned round, and the
       nodes that switch edges lift get 60 fF (design note "Terminals
       beyond the rails at turn-off").
     - Own rows ``follower_stress_en``, ``follower_stress_oe`` (bench
       ``wake``), ``follower_stress_mid`` (bench ``modes``) and
       ``follower_stress_powerup`` (bench ``powerup``): largest voltage
       across two terminals of any follower device at most
       75.4 mV (ff_hot, vdd 3.0 V), 74.8 mV (ss_cold, vdd 3.6 V), 57.7 mV
       (ss_cold) and 59.7 mV (ff_hot) beyond vdd, CI run of 2026-12-24 on
       commit d01a5f6.

The redesign was written in the design notes and given, with the
specification, to one reviewer who had no part in it, before it was built
into the top cell. The review ran 40 block decks of the redesign (five
corners, both supply ends, codes 0, 1, 32 and 63) and found W1 to W6. It did
not run the whole DAC, supply rejection, mismatch, idd_cmp or vout_leak.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At code 0 vout falls 14.5 to 18.1 mV below the load's decay within
       4 ns of the turn-off at every corner, and codes 1 and 32 miss at
       ss_cold and at tt with 3.6 V (down to 15.5 mV). The output NMOS in
       triode takes about 0.19 pC through its gate, and the 60 fF returns
       about 0.084 pC.
     - serious
     - A balance that follows the gate's swing and region, or a turn-off of
       the gate and the source together over a few hundred ns. Not built;
       three recorded attempts (design note "Output follower switched by
       state").
     - Rows ``turnoff_en``, ``turnoff_oe`` and ``turnoff_oe_mid``, missed
       and in the open list.
   * - W2
     - At code 63 vout parts from the 1 us decay by 12.8 to 16.3 mV, because
       the pin keeps 0.37 to 0.43 pF of its own while off; the row holds at
       code 63 only with less than about 0.21 pF.
     - serious
     - Less capacitance on the pin, most of it the output NMOS's drain, or
       a reference that counts the pin's own capacitance. Not decided; the
       row keeps the load's own 1 us as the specification of the row says.
     - As W1; code 63 gives the worst figure of ``turnoff_en`` and
       ``turnoff_oe``.
   * - W3
     - A node between two 0.3/40 um NMOS reaches 10.45 V at ff_hot, 3.6 V;
       with L = 10 um it stays at 0.31 V.
     - serious
     - The comp pull-down is now a 0.3/0.45 um switch over about 1 MOhm of
       rppd, with no stack node. The input gate's pull-down XGP stays
       0.5/40 um, because shorter devices kicked vcmp by 15 to 18 mV at
       turn-off. Open for XGP.
     - The stress rows judge XGP's terminals with the rest; nothing judges
       its length against the kit's range.
   * - W4
     - x reaches -22.3 mV at ff_hot, 3.6 V, code 63, pulled down by the
       Miller capacitor's free plate.
     - moderate
     - The Miller capacitor is discharged through 40 kOhm while off (XCZ,
       XRCZ), so its free plate follows x down. In the block decks at the
       five corners and both supply ends x stays at -5 mV or above.
     - Block decks only (exploratory); the stress rows see x with the rest.
   * - W5
     - While off the source node floats at 2.28 V, the tail node rests at
       0.98 V and the Miller plate goes to -0.43 V.
     - moderate
     - The source node is held at vdd while off (XSU) and the Miller plate
       follows x to vss (XCZ). The tail node is not held, because a tail
       pull-down kicked vcmp by 20 mV; it rests between the rails.
     - Rows ``follower_stress_*`` for the Miller plate and the source node;
       the tail's rest level is not judged. Open for the tail.
   * - W6
     - Two PMOS drains in the push and the sink rise to 3.72 V at ff_hot,
       3.6 V, at turn-off.
     - minor
     - The enable and release switches of the push and the sink are turned
       round, so the node between them stays at vdd while off.
     - Rows ``follower_stress_*``.
   * - W7
     - Found while the redesign was built, not by the review: ngspice stops
       with too small a timestep in the middle of a release, about once in
       several hundred releases, with a NaN at a bias node in its Newton
       iterations (``set ngdebug``).
     - serious
     - The large gates that follow the latch take a NAND with a weak
       pull-down, and the bias node has 0.3 pF to vdd; each lowered the
       count in block runs, none removed it. The cause is a failed Newton
       step that ngspice restarts from its last iterate, where the kit's
       MOS model, which has no voltage limiting, returns NaN (Design notes,
       A release edge that stopped ngspice). Every bench runs at ngspice's
       trtol 2 rather than 7, and the datasheet asks integrators for it.
       A latch free of the stops at the default tolerance is not found, so
       this stays open as a limit of the simulation.
     - Every whole-DAC and block bench is void when ngspice stops. Block
       test of ten wakes a run at five corners, five supplies and codes 0,
       1 and 63, off pulses scaled four ways (300 runs, 3,000 releases): 6
       runs stopped at trtol 7, none at trtol 2. The wake deck that stopped
       at ff_hot, 3.6 V, in the CI run of 2026-12-24 runs through at trtol
       2. The CI run that closes this work is the whole-DAC cover.

   * - W8
     - vcore first, en and oe at 1: the follower lifts vout far above code
       0 while vdd ramps.
     - minor
     - Datasheet, Integration: vdd first, or en or oe at 0 until vdd
       settles.
     - No bench; found after the review.
