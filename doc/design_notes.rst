Design notes
============

Each note records a design failure that was met while the first and second
circuits, the drawn string and the real-number model were built, with its
cause and its fix.
Figures come from schematic simulations at the corner named, with the
extracted string where the note says so.

Output follower mirror too long
-------------------------------

A 4/16 um NMOS mirror in ``out_amp`` rested at 1.34 V while the first-stage
output rests near 0.6 V, so the output-side mirror device sat in triode. The
first-stage gain collapsed and codes 1 to 3 read 9 to 20 mV low at the hot
corners. The mirror is now 10/10 um (W/L 1), which keeps it saturated, and its
larger area holds the offset sigma.

Code-0 floor against the pair size
----------------------------------

With a 20/10 um pair and an output NMOS of W/L 150 the code-0 floor was
3.5 mV at ss_hot and sf_hot. The 40/5 um pair chosen for offset lowers the
pair's common source to about 1.39 V at sf_hot, which limits how far the
first-stage output can rise. The output NMOS is therefore W/L 240 at
L = 1 um, which gives 2.8 mV at sf_hot.

Output follower bench residual
------------------------------

The operating-point check of the follower bench first compared channel
currents (``ids``) and flagged a 10 nA residual, which is the drain junction
current of the 40 uA source. The check now uses terminal currents (``ide``).

Reference follower offset at its limit
--------------------------------------

With a 4/8 um mirror and a 40/6 um pair the random offset sigma of
``ref_amp`` was 0.99 mV at tt, because the mirror's gm was 0.41 of the
pair's. A 60/4 um pair and a 3/16 um mirror bring it to 0.66 mV.

Reference follower margin against speed
---------------------------------------

With the nulling resistor near 1/gm of the second stage, raising the
unity-gain frequency of ``ref_amp`` to 3.2 MHz left 55 degrees at ss_cold.
A wider second stage (32 um), a 28 kOhm nulling resistor and a 1.35 pF
Miller capacitor give 70 degrees there.

Level shifter wrong code during the supply ramp
-----------------------------------------------

With vcore off, neither pull-down conducts, and at low vdd the node
capacitances left the latch in the code-1 state: q rose to 1.53 V at ss_cold
while vdd was near 1.5 V. Two 10 fF cap_cmim (y to vss, vdd to x) and a weak
keeper now hold y below x until the devices conduct. The peak of q is 59 mV.

Level shifter latch nodes below vss
-----------------------------------

When one pull-down let go before the other turned on, the free latch node was
pushed 0.35 V below vss through the latch PMOS at ff_hot and 3.6 V, so one
PMOS saw 3.95 V. The core inverters that drive the pull-downs now rise fast
and fall slowly, so the new pull-down conducts before the old one releases.
The undershoot is 80 mV at most.

Transfer run CPU time
---------------------

Every operating point of the whole DAC needed dynamic gmin stepping from its
initial guess, and the transfer run took 68 s of CPU at tt against the
plan's 40 s. With ``rusage totiter`` after each code, codes 0 to 30 took 442
to 630 Newton iterations each and codes 31 to 63, where transmission gates
switch, 650 to 1,390 (49,594 in all at tt). Block by block, a cold operating
point took 178 iterations for the six level shifters, 176 for ``out_amp``,
256 for ``ref_amp`` with the string, and 6 for the string and tree with
ideal code lines, so every block needed gmin stepping of its own. Three attempts missed the target:
tuning the gmin stepping (gminfactor 300 and itl2 15 gave 261 iterations a
point, 37 s), nodesets from a solved code (12 iterations, but the netlist
reset that changes them costs 0.46 s a code), and a transient through the
codes (11,000 iterations for 16 codes).

A warm start needs a DC sweep, because ``op`` always starts cold, and Newton
could not follow a level shifter through its flip from the previous code's
solution: even the core inverter alone failed in one step of 1.2 V. The
transfer bench therefore sweeps one source through the codes in Gray order,
so that each move flips one shifter, and ramps the flipping bit over nine
points while hint sources pull every node of that shifter along the ramp.
The hints carry exactly zero current at the measured points. Seven points a
move fell back to gmin stepping at every move at ss_cold, and an even count
puts a point at exactly half way, where both latch nodes sit at vdd/2 and
Newton fell back once. With nine points one transfer run at tt takes 3,729
iterations and 6 to 9 s of CPU, and every corner needs gmin stepping only for
the first point (``signoff sim signoff/aitstep.toml transfer``, schematic
with the extracted string). The levels agree with the old per-code operating
points within their printed precision. With the second circuit's level shifters, whose hints
also pull xc, yc, pb and pbn, a run at tt takes 4,110 iterations and 13.9 s
of CPU (``time signoff sim signoff/aitstep.toml transfer --corner tt
--samples 0``).

Transients with the extracted string
------------------------------------

With the extracted string the step bench took about 10 minutes a run, where
the schematic string took 21 s. The 2,533 coupling capacitors of the
extraction made the Sparse 1.3 factorization fill in (82 s of factor time
in a 3 us run). Every simulation now uses KLU, set once in the sign-off
configuration, and the same 3 us take 6 s.

Power-up transient stall
------------------------

The whole-DAC power-up bench stopped with 'timestep too small' at the
reference follower's input while vdd passed 0.75 V at tt and 0.93 V at
ss_cold, with the reference ramped with vdd, held at 1.2 V or held at 0 V,
and with trap as well as gear integration. A 1 pF pin capacitance on the
reference cured tt only. A charge tolerance of 0.1 fC (chgtol 1e-16, a
hundred times tighter than the default) lets every corner run, in 21 to 38 s
of CPU.

String layout
-------------

Magic writes the rppd units without the EXTBlock layer (111/0), so the first
GDS held no resistor and LVS found none. A short KLayout script now adds
EXTBlock around each unit's poly, 0.18 um beyond it (Rppd.d). The units sit
on a 2.6 um pitch, which leaves 0.24 um between their EXTBlock shapes against
the 0.31 um of EXTB.b, so the script also closes those gaps, as the kit's own
GDS rules merge EXTBlock across neighbouring resistors. Magic goes on after an
error in a script, so the layout script catches its own errors and exits
with an error code.

Step overshoot and reference dip
--------------------------------

On the code 0 to 63 step the output overshoots by about 220 mV at tt, because
the output-side mirror device pulls the first-stage output almost to vss
while the pair slews, and that node must recharge before the output NMOS
conducts again. vtop dips by about 260 mV on the same step, far more than the
0.25 pC that was estimated for the tree, and returns within 2 mV in 0.8 us.
The step still settled in 0.9 us at tt. The second circuit mends both: the
first stage of ``out_amp`` now sets the slew, so its output device keeps
conducting (see "Output follower overshoot"), and vtop carries 5 pF with a
stronger ``ref_amp`` (see "Reference dip on the code step").

Input pair out of saturation at code 0
--------------------------------------

In ``signoff run signoff/aitstep.toml`` of 2026-12-22 (schematic), bench
``out_amp_floor`` gives the pair a saturation margin of -11.8 mV at sf_hot and
-6.6 mV at ss_hot with 0 V at the input, so own row ``pair_saturation`` is
missed. At code 0 the follower cannot reach its input when its offset is
negative (-0.49 mV at 18.75 mV input, sf_hot): the first-stage output rises
until the pair runs out of drain room, and the output rests on the floor that
the output NMOS sets, 2.8 mV at sf_hot. The margin at code 0 therefore follows
the sign of the offset rather than the input common mode; with 18.75 mV at
the input the same run gives 483 mV at sf_hot and 538 mV at ss_hot. Rows
``code0`` and ``floor`` are met at every corner. The upper clamp of the
second circuit (below) now stops the first-stage output 0.1 to 0.15 V above
its code-1 level, so the margin at 0 V input is at least 311 mV, the lowest
being at sf_hot (``signoff sim signoff/aitstep.toml out_amp_floor`` at every
corner, schematic with the extracted string).

Output follower slow to leave code 0
------------------------------------

In the first circuit the step from a settled code 0 to code 1 took 2.65 us at
tt, 2.87 us at ss_hot and 2.99 us at ff_hot (design review, DR15). With a
negative offset the loop cannot close at code 0, so the first-stage output
integrated up to 1.2 to 1.35 V and then had to fall about 0.5 V on the
0.1 to 0.2 uA that a 16 mV input difference gives.

The output NMOS is now 900/0.45 um (W/L 2000), which runs in weak inversion
from code 1 up, so its gate moves less between the floor and code 1. An upper
clamp holds the first-stage output near the level that gives a 2 to 2.5 mV
floor. It is a current comparator: a 0.6/0.45 um copy of an output finger
works against 1.75 uA from the bias. Only the excess is mirrored and sunk
from the first-stage output, so nothing flows there from code 1 up. The pair is
200/1 um at gm/Id near 20 to raise its current for a given input difference.
The step then takes at most 0.90 us at ss_hot over 30 seeds, where the
slowest seeds are those with a negative offset (``signoff sim
signoff/aitstep.toml out_amp_step --corner ss_hot --samples 30``, schematic
with the extracted string).

Output follower overshoot
-------------------------

In the first circuit the step 0 to 63 overshot by 278 mV at ss_cold and by
170 to 220 mV at the other corners (design review, DR16). The first stage
slewed at 10 uA over 1.95 pF, faster than the output node can follow on
28 uA into 10 pF, so the mirror pulled the first-stage output almost to vss
and the output NMOS turned off.

A lower clamp cannot fix this without leaking at code 63, so the first stage
is made the slew limit instead. The tail is 5 uA and Cc is 2.4 pF, so the
first stage slews at about 2 V/us, below the output node's
(40 uA - 11.8 uA)/(10 pF + Cc). In an exploratory run at ff_hot the
first-stage output stayed within 65 mV of its code-63 level during the step,
and bench ``out_amp_step`` gives an overshoot of at most 9.1 mV (ff_hot).
The margin is narrower than it looks, because the same exploratory runs gave
18 mV with 10 % more tail current and 31 mV with 20 % more at ff_hot. A
2.65 pF Cc brings ff_hot under 1 mV but slows the step 63 to 0 by 0.1 us at
ss_hot, so the tail and Cc must be changed together.

Code-0 floor at ff_hot
----------------------

With 1.5 uA of clamp reference an exploratory run of the follower alone gave
a floor of 3.06 mV at ff_hot against 2.4 to 2.6 mV at the other corners. A
cascode under the copy, which keeps its drain well below vdd at every
supply, moved every corner by about the same factor, so the spread does not come
from vdd. The reference is now 1.75 uA (XPR 1.4/4 um), which gives 2.52 mV at
ff_hot and 2.01 mV at ss_hot on bench ``out_amp_floor``.

Follower bench residual with the clamp
--------------------------------------

Bench ``out_amp_floor`` stopped with "operating point not settled at
vin = 0 V" at tt once the clamp was in, because its current check at the
first-stage output left out the clamp, which sinks about 140 nA there at
code 0. The check now subtracts the clamp's terminal current.

Settling near code 0 against the pair size
------------------------------------------

Near code 0 the output NMOS is in triode, and the first-stage output must
move about 0.1 V on the pair's current for a few millivolts of input
difference, with Cc and the output gate as its load. With a 100/2 um pair
(gm/Id about 16 at ss_hot) exploratory runs gave 0.87 us for the step 0 to 1
and 1.17 us for 63 to 0 at ss_hot. The 200/1 um pair raises gm/Id to about
21 at the same area and tail, which gives 0.71 us and 1.06 us on bench
``out_amp_step`` at ss_hot. Note that a larger tail would speed both up, but
it would break the slew limit that holds the overshoot.

Reference dip on the code step
------------------------------

On the code 0 to 63 step the tree and the out_amp pair's gate draw about
0.6 pC from vtop, which carried only its 0.2 pF of wiring in the top cell.
vtop dipped by 215 to 287 mV and took 0.77 to 0.83 us to come back within
2 mV (Design review of the Aitstep plan, DR17). The ``ref_amp_kick`` bench
had hidden this with 1 pF on vtop and a 0.25 pC kick. A 5 pF cap_cmim now
decouples vtop in the top cell, and the ``ref_amp`` output source is 40 uA
with a 64/2 um output NMOS (about 300 uS), so the output pole stays beyond
four times the crossover with the new load. With Cc 2.2 pF and a 15.5 kOhm
nulling resistor the bench, which now draws 0.6 pC from the real load, gives
a dip of 86.5 to 100.4 mV and a return within 2 mV in 0.161 to 0.250 us over
the five corners (``signoff sim signoff/aitstep.toml ref_amp_kick``,
schematic).

Reference follower mirror near triode
-------------------------------------

The output-side device of the 3/16 um NMOS mirror in ``ref_amp`` had only
99 mV between Vds and Vdsat at ff_hot (Design review of the Aitstep plan,
DR19), because its drain sits at the gate of the output NMOS, which is
lowest there. A 10/10 um mirror (W/L 1) has a Vdsat near 0.2 V and keeps
358 mV at ff_hot, the least of every device in the signal path at every
corner (own row ``ref_amp_headroom``, bench ``ref_amp_kick``, schematic).

Reference follower offset with an 8/8 um mirror
-----------------------------------------------

With an 8/8 um mirror the random offset sigma of ``ref_amp`` was 0.94 mV at
tt over the 30 fixed seeds (vtop less 1.2 V in bench ``ref_amp_kick``), too
close to the 1.0 mV budget. A 10/10 um mirror brings it to 0.80 mV at tt and
0.83 mV at ff_hot and ss_hot. Its larger gate lowered the mirror pole, and
``pm_ref`` fell from 66.8 to 63.4 degrees at ss_cold with an 11 kOhm nulling
resistor. A 15.5 kOhm resistor places the left-half-plane zero under the
output pole and restores 69.5 degrees there.

Tree gate charge on a code change
---------------------------------

In bench ``step`` (schematic cells, extracted string) the first circuit's
tree overshot by 20.0 mV on the step 31 to 32 at ff_hot and vdd 3.6 V, and
vtop dipped by 102.8 mV. Both PMOS halves of a sibling pair also conducted
together for about 10 ns, because their gates took the slow edges of the
NMOS gate lines. In a diagnostic transient of the first circuit at tt with
vtop held by an ideal source, the overshoot fell only from 16.2 mV to
14.9 mV, so the dip of vtop was not its main cause. Tap 32 itself fell by
334 mV when the old switches turned off and rose 56 mV above its level once
the new ones turned on 8.3 ns later. The
string takes up the gate charge of every switch that turns off and gets it
back only when the sibling turns on. During that gap its ends refill the
taps, and the middle of the string then overshoots and relaxes over about
100 ns.

The level shifter now drives the PMOS halves from their own lines pq and pqn,
so both halves of a transmission gate switch on the same edge and their
charge cancels. The turn-on edge follows the latch flip within about 1 ns,
which shortens the gap at tt from 6.7 ns to 4.5 ns in block runs of the
level shifter (vdd/2 crossings), and levels 0 and 1 of the
tree use 0.5 um devices. Bench ``step`` now gives an overshoot of 2.1 to
3.4 mV on 31 to 32 (ff_hot, 3.6 V), at most 1.1 mV on 32 to 31, and vtop dips
of 22 to 43 mV on both steps. The narrower switches cost loop_out about
0.9 degrees at every corner (62.9 degrees at ff_hot).

Transfer sweep falls back to gmin stepping
------------------------------------------

With the narrower level-0 and level-1 switches, the transfer run at ss_hot
started dynamic gmin stepping five times, in the middle of the moves 8 to
24, 30 to 31, 61 to 63 and 63 to 62, and twice at sf_hot. The first circuit
already did so twice at ss_hot and sf_hot. In the middle of a move both NMOS
halves of the flipping level sit in weak inversion at the upper taps, so the
tree nodes there are set by subthreshold current alone. Eleven points a move
(15 times) and itl2=200 (five times) did not help. The hints now pull pb and
pbn so that both PMOS halves of the flipping level are on through the middle
of the move. Every locked corner then starts gmin stepping once, at the first
operating point, in 3,251 to 3,838 Newton iterations, and every transfer
figure at tt and ss_cold is unchanged. At the hot corners the figures move by
at most 2 uV, from the lower leakage of the narrower switches. With the old
switch widths the new hints give the old figures exactly.

Model too fast near code 0
--------------------------

The first fit laid each exponential through the points where 90 % and 10 %
of a block step remain. At tt the model then settled 0 to 1 in 0.285 us and
1 to 0 in 0.062 us, against 0.36 to 0.42 us and 0.13 to 0.14 us on the
transistors, because both steps start slowly and end in a slow tail that the
10 % point stretches. A fit through the 10 % and 50 % points overcorrected
and put the step 63 to 0 at 1.8 us, since a lone code-0 time constant of
337 ns then took over far above the floor. The fit now uses the 90 % and
50 % points, the part of a one-LSB step that decides when it enters the
half-LSB band, and the model takes its own time constant for steps into
code 0 from a block step 1 to 0. The steps 0 to 63, 0 to 1 and 1 to 0 now
agree within 10 %, and 63 to 0 reads about 20 % slow.

Model bench stopped by a slow follower
--------------------------------------

With the planted fault ``long_tail_mirror`` the block step 0 to 1 had not
settled 3 us after its edge, and the fit stopped the bench instead of
giving a slow figure, which counts as no catch. The block steps now run 4 us
(one-LSB steps in a region) and 10 us (steps from and to code 0, full
scale), and the model run holds each code until its output stops moving,
so a follower four times slower reads 3.17 us on ``model_settle_0_63``.

Follower table rounded by echo
------------------------------

ngspice's ``echo`` printed the follower's input levels to six digits, 4 uV
away from the tap levels fed in, which failed the bench's own 1 uV check.
The follower bench writes its table with ``wrdata`` at full precision.

Model parameter reader in Icarus
--------------------------------

A ``string`` key compared in a ``case`` statement stopped Icarus 13 with an
operand-width error at run time. The model and its testbenches read keys
into ``reg`` vectors and compare them with ``if`` chains.


Level shifter stuck at 1 after vcore is removed
-----------------------------------------------

With vcore at 0 V both latch pull-downs are off and a latch at 1 holds on
leakage, so the DAC stayed on through the host's sleep. One shared detector
(``vcore_detect``) now raises rst once vcore falls, and rst drives one NMOS
on the latch node y of each of the eight shifters. A positive-feedback hold
on the detector's sense node made ngspice stop with a too-small timestep at
tt, ss_cold, ff_hot and at the crossing sf, -40 C, vdd 3.6 V, so the node is
left to creep up through its load. A first load of ten 0.3/20 um PMOS broke
the kit's 10 um length limit and let rst lag vdd by about 9 us at power-up,
and a load of two diodes carried 0.02 nA at ss_cold and reset in 11.6 us.
The load is now a diode and ten 0.3/10 um PMOS with their gates on vcore,
about 18 nA at tt and 45 nA at ff_hot, and the shifter returns to code 0
0.74 to 1.35 us after vcore starts to fall (bench ``level_shifter_sleep``).

Operating point lost with the vcore detector
--------------------------------------------

With the detector's inverter PMOS at 0.3/10 um, the operating point of the
whole DAC at code 63 failed dynamic gmin, true gmin and source stepping at
tt, in ``loop_ref``, ``loop_out`` and ``standby``, and ``loop_out`` then
ran for more than 20 minutes in a transient operating point. The same
benches converge at once with a stand-in detector of one NMOS and one PMOS,
and with the inverter PMOS at 0.3/1 um. It is now 0.3/1 um.

Power-up bench without an operating point
-----------------------------------------

With a third DAC in the power-up bench, the operating point of three DACs
with every supply at 0 V failed every stepping method at ss_cold, because
nothing conducts at -40 C, and ngspice fell back to a transient operating
point, which voids the run. Every supply and reference of the bench is at
0 V at time 0, so the transient now starts from zero with ``uic``.

Sleep rows of a DAC that never turned on
----------------------------------------

``idd_sleep`` and ``sleep_vcmp`` read the third DAC of the power-up bench
after vcore falls, and a DAC that never turned on meets them just as well:
with its en tied to vss they read 0.0013 uA and 0.0004 mV. The bench now
also measures that DAC in the last microsecond before vcore falls, and
its post script voids the run unless it drew at least 80 uA from vdd and
held vcmp within 2 LSB of code 63. It draws 103.4 to 105.3 uA there at
the five corners at 3.3 V, against about 53 uA in comparator-only mode.

With en tied to vss and oe at 1 that DAC still draws 62.6 uA at tt, with
vout and vcmp at 0 V, and a DC operating point of one DAC in that state
gives the same. The keeper XPOK and XPO2 of the output follower's enable
NOR conduct into XNO1, which holds ``both`` low. The power-down rows set oe
to 0 before en, so no row covers this state yet.

The level-shifter power-up and sleep benches also start with every supply
at 0 V, and at ss_cold their operating point came from ngspice's transient
fallback. They start from zero with ``uic`` too. The two tap sources of
their loads are set to their levels by ``.ic``, because a tap that steps from
0 V at the first time point kicks q and qn by 60 to 80 mV.

Mode bench vectors lost between runs
------------------------------------

In ngspice a vector made with ``let`` after a ``tran`` belongs to that run's
plot and is gone once the next ``tran`` starts, so the first modes bench
stopped with "no such variable" on the times of its later runs. Every time
is now set before the first ``tran``. The oe wake window was first 4 us,
and a wake that had not settled by then voided the kick and vcmp rows of the
same run as well. The window is now 8 us, so a slow wake gives its figure.

Output follower turn-off kicks vcmp
-----------------------------------

Cutting the output source with the tail let vout sag and the loop slew x
down in about 100 ns, which kicked the input by 8 to 14 mV. A 3.3 V edge on
the gate of the first-stage pull-down jumped x by about 80 mV through its
overlap and kicked the input by 9 to 11 mV with no comparator. The tail and
the output source now take their gate from ib through an RC filter, and the
pull-down is a weak 0.5/40 um NMOS whose gate edge is slowed by 1.6 MOhm of
rhigh. rhigh for the timing resistors moved every time constant about two
times between corners (its -2300 ppm/K and corner spread), which gave
133 mV of wake overshoot at ss_cold, so they are rppd. A clamp trip pair at
four times the current broke the 3 mV floor over 30 seeds (3.90 mV at
ss_cold), so XMC and XPR are four times larger at the same current.

Output follower wake
--------------------

The rows ``wake_oe`` (2 us) and ``powerup_vout`` (10 mV) are missed. Every
figure here is from the schematic cells with the extracted string, bench
``modes``, ``wake`` or ``powerup``, at the corner named.

1. Plain switches, one per control, with fast edges: at code 1 the loop
   holds x at vss until vout passes the tap, then needs about 0.3 us to
   lift x while the 40 uA source keeps charging the pin, so vout
   overshot by 411 mV after oe rose at tt, and oe kicked vcmp by 10.4 mV.
2. A 400 kOhm filter on the gates of the tail and the output source and a
   charge of about 1.4 pC pushed into x through 245 kOhm and 1.35 pF from
   each of en and oe, with a balance charge on vout from their
   complements: overshoot 2 mV and wake 1.84 us at tt, but 42 mV on vout at
   code 0 when en and oe rise together with vcore, because both charges
   then land on x, and the step 0 to 1 slowed from 0.42 to 0.76 us at tt.
3. One enable gate of en and oe, so that one charge lands whatever rises:
   vout at code 0 on power-up falls to 18 to 25 mV, but the oe wake takes
   2.32 us at ss_hot, 2.14 us at ff_hot and 2.12 us at sf_hot.
4. As 3 with the filter shorted by a PMOS while on, so that the tail and
   source come up at once: the oe wake at code 1 at ss_hot jumps to 16 mV,
   falls to 2.4 mV and creeps up for more than 3 us, because the charge on
   x then overdrives the output NMOS, and vout at power-up reads 23 mV at tt.
5. As 3 without the charges, with the output source behind a second
   400 kOhm and 1 pF: the oe wake overshoots 156 to 316 mV and takes 2.8 to
   3.3 us, and the en wake overshoots 220 to 239 mV.

The cell keeps attempt 3 with the filter at 250 kOhm, which gives the best
figures: the oe wake takes 2.147 us at ss_hot and 2.032 us at ff_hot, and
vout moves by 19.97 mV at code 0 on power-up at tt and by 30.4 mV at
ss_cold (.ci/run of commit 024e1d2). The kick of oe rising
with no comparator is then 9.13 mV at ff_hot against 9.375 mV
(``out_amp_mode``), so the filter cannot be made faster. Both rows stand in
the open list. A follower that meets them needs a wake that does not hang
on charge timed against the loop, for example a class-AB output stage or a
source that is held off until x has been brought to its operating level by
a replica, which is a redesign of the output stage.

Output follower switched by state
---------------------------------

The follower of the modes wakes by charges pushed into x and onto vout through
capacitors timed against the loop, and none of them tracks what x needs
(0.50 to 0.79 V over codes and corners). It misses ``wake_oe`` and
``powerup_vout``, lets the supply into x, jumps the pin by up to 145 mV at
turn-off, overshoots after short off pulses and pumps its clamp node above
vdd (Review of the modes as built, DR36 to DR46). A follower switched by
state instead of by time constants was designed, run as a block, and at
first left the whole DAC without an operating point. It went into the top
cell once the causes of that were found and designed out (Operating point
with the switched follower, below).

In the redesign every device of the output stage is cut at a switch that does
not move x. The output source XMS feeds the pin through a PMOS switch, and the
output NMOS takes its gate from x through an NMOS switch. At turn-off one edge
opens both and pulls the output gate to vss, so the source and the sink stop
within about 3 ns. The feedback input is held on the pair's gate by a third
switch, and the Miller capacitor leaves the pin through a T-switch, so the
pair stays balanced and x stays still while the pin decays with its load. A
1 pF capacitor on x keeps the mirror lag of the dying tail from moving x
quickly. 60 fF from the node between XMS and its switch puts back on the pin
part of the charge that the falling output gate takes through its overlap.

On waking the source switch stays open while a 10 uA push lifts x and the
output gate, and the Miller capacitor is held at vss by a sink limited to
7.5 uA. A copy of the clamp's replica of XMO sets a release latch once x
reaches the level at which XMO holds the pin at the code-0 floor with the
whole source current, about 75 mV below the clamp's trip. The latch stops the
push and closes the switches, and the loop takes over as from a settled
code 0, so every wake is a step from code 0 whatever state the off left
behind. The latch is reset by the enable gate alone. The redesign adds no
capacitor from a node held at vdd to x or to the pin, and the output source
takes its gate from ib directly.

Block runs of the redesign with a 50 kOhm tap, 0.5 pF on vcmp and the pin
load, oe driven at vdd level, at the five locked corners and codes 0, 1, 32
and 63 (exploratory decks outside the project, schematic), gave:

- a wake from a long off of 0.75 to 1.77 us, the longest at code 63 and
  ss_hot, and of 1.86 and 1.89 us after off pulses of 50 and 300 ns there;
- vout at most 7.5 mV above the code-0 floor during a wake at code 0, and
  an overshoot of at most 26 mV at code 63 (ff_hot);
- kicks on vcmp of at most 5.7 mV when oe falls and 6.4 mV when it rises;
- at turn-off, vout 14.5 to 17.6 mV below the decay of the pin load at
  code 0, with the follower's own 0.4 pF counted in that decay (1.04 us), where the output NMOS runs in triode with its gate at 0.7 V and
  takes more charge from the pin than the balance capacitor returns.

Three attempts at the turn-off were run in the same block decks at tt: no
charge balance gave 23.4 mV below the decay at code 0, taken against 1 us;
52 fF from the latch output gave 23.5 mV below at code 0 and 11.1 mV above at
code 63, and the 60 fF from the source switch gives 15.0 mV below at code 0
and 4.6 mV below at code 63, both taken against 1.04 us. A pull-down
on the tail node, so that it rests at a rail while off, moved vcmp by 20 mV
at tt when the tail rose again, against 9.375 mV for ``out_amp_kick_rise``,
and was taken out.

The review of the redesign (Design review, W1 to W6) found the turn-off row
missed at codes 0 and 63 at every corner, code 63 because the pin keeps
0.37 to 0.43 pF of its own while off, so its decay runs at 1.04 us and
parts from the 1 us of the load alone by up to 16 mV. It also found a node
between two 0.3/40 um NMOS driven to 10.45 V by the model at ff_hot, two
PMOS drains 0.13 V above vdd at turn-off, x 22 mV below vss and the source
node left floating while off.

With the redesign in the top cell, the operating point of the whole DAC
failed dynamic gmin, true gmin and source stepping and the transient
fallback at tt, ss_cold, ff_hot and sf_hot, at codes 0 and 63, with the
detector's nodeset in place, while the follower of the modes converges there
and the redesign alone converges in a block deck. Removing single parts of
the redesign gave results that changed from corner to corner, so the cause
was looked for as below.

Operating point with the switched follower
------------------------------------------

All runs in this section are exploratory decks outside the project, on the
schematic cells with the schematic string, with the kit's corner libraries
and the benches' options (reltol 1e-4, Gear, KLU).

*Nodes with no DC path.* A 30 us transient from zero with the supplies on
brings the whole DAC to its settled state at code 0. An operating point
started from that state, with every node set to it, converged in 12
iterations with the follower of the modes (18 at code 63), but failed with
the redesign, with a singular matrix reported at the compensation
resistor. Four nodes of the redesign had no DC path in one state: the node
between the two output-gate pull-downs and the one between the two comp
pull-downs while on, the gate of the comp sink once released, and the
source node while off. Each was then held at a rail by a small device
(XGDK, a keeper on the comp pull-downs' middle node, XHK1 and XHK2, XSU;
the comp pull-down has since become a switch over a resistor, with no
middle node), and the operating point from the settled
state then converged in 12 to 18 iterations at the five corners. The first
keeper on the gate pull-downs held their middle node at vss while on, so
the pull-down gated by rel_n took the output gate to vss during the wake and
the follower never woke; the stack was turned round, with the device gated
by on_n at the gate and the keeper gated by rel.

*A continuation that turns back.* From a plain start the operating point
still failed at all five corners. ngspice's trace of dynamic gmin stepping
(``set ngdebug``) showed the steps closing on 1.344 uS at tt and failing
there, the same value whatever the step sequence, so the solution path turns
back there. Operating points with a shunt of 1/(1.02 x 1.344 uS) and of
1/(1.5 x 1.344 uS) on every node showed what moves most just before the
turn: the latch nodes and first buffers of all eight level shifters, mid-rail,
because the latch node that must be high is lifted only by the 0.3/3 um
latch PMOS against the shunt. With the follower's enables driven by ideal
sources and the code-bit shifters left in, the operating point converged at
all five corners at codes 0 and 63. The follower read en and oe, the
shifters' true outputs, which follow those weak nodes and so sat mid-rail
over that range of gmin, and a half-enabled follower turned the path back.
The complements en_n and oe_n follow the latch nodes that the strong
pull-downs hold low, so they are at their final level from the first steps.
The enable gate is now a NOR of the complements. Without a nodeset in the
deck, the operating point of one DAC then converged at the five corners at
codes 0, 1, 32 and 63 (20 of 20), and a deck of three DACs at codes 1, 32
and 63 with en and oe tied to vcore converged at the five corners, where the
follower of the modes fails that deck at tt as the Review of the modes as
built found (DR38). The benches have since dropped the detector's nodeset
(see "The macro in an integrator's deck").

*A race in the enable gate.* The first NOR made on directly and on_n from it,
so on rose before on_n fell. The device gated by on then joined the release
latch's set node to rel_n while the device gated by on_n still held that node
at vss, and the latch released at once, before x was lifted: the block wake
overshot by 210 mV at code 0 at tt. The gate now makes on_n first and on from
it, as the NAND did, and the block figures of the redesign came back.

*A release edge that stopped ngspice.* In the modes bench at tt, the oe
wake at code 32 without the comparator's 0.5 pF stopped ngspice with too
small a timestep at 5.32 us, during the release, with rel_n half way down.
Any small change to the release path let the run through, so this is a
numerical limit at a fast regenerative edge rather than a fault of the
circuit. A 60 fF MIM capacitor on rel (XCR), beside the eight gates that it
drives, spreads the edge over a few ns, and the run completes. It is a
remedy for the simulator, and it is written as such beside the device. After the
changes below, the same bench stopped again at tt in the middle of a
release, with rel_n half way down and the trouble reported at vref. 20 fF
on rel_n (XCRN) let it through, as did 20 fF on both rel_n and the set
node, and the rerun of the unchanged deck stopped at the same time step.
The first clean-clone CI run with all the changes below then stopped the
wake bench at tt with 3.6 V and the modes bench at ff_hot, again in the
middle of a release and with the trouble again reported at vref. The
latch node rel_n drove the gate of the output source switch XSP directly,
and that gate's overlap put the source node's 2 V swing back into the
latch while it switched. The large gates that follow the latch (XSP, the
gate pull-down and the Miller T-switch) now take rel_nb, the NAND of rel
and on, so the latch carries only its own inverter. The failing wake deck
then ran through. A plain inverter from rel in place of the NAND delayed
the opening of XSP at turn-off behind the slow fall of rel, and vout rose
up to 53 mV above the load's decay at code 63 in the block decks; the NAND's
on input opens XSP as fast as rel_n did, and the turn-off figures came back.
Since single decks only show whether one run happens to pass, each
variant was then run as a block at the five corners, 13 supplies from 3.0
to 3.6 V and codes 0, 1 and 63 (195 runs of wake, turn-off and 50 ns
pulse), counting runs that ngspice stopped. With the NAND's pull-down at
2/0.45 um, 3 of 195 stopped at a release; with more capacitance on the
latch nodes, 1 of 195; with the pull-down at 0.3/2 um, so that rel_nb falls
over about 3 ns and XSP closes gently, none, and none with the wider comp
sink below. The CI run that followed still stopped the block mode bench at
ss_cold and the wake bench at tt with 3.6 V. ngspice's debug output
(``set ngdebug``) showed the bias node ib turning NaN in the Newton
iterations at the release, so the step shrinks until it gives up; one
device evaluation returns NaN there, and which one was not found. With
every rppd of the cell replaced by an ideal resistor one of 195 block runs
still stopped, so the resistor model alone is not the cause; with 60 fF
more on rel_f one stopped, with the latch capacitors three times larger
none, but the Miller T-switch then opened late and code 63 fell 84 mV below
the load's decay at turn-off, so that was dropped. 0.3 pF from ib to vdd
(XCIB), which holds the mirror gates on vdd through the edge as a bias
decoupling capacitor does, gave none of 195 with the turn-off and kick
figures unchanged. The next run of the wake bench at all corners still stopped once, at
ff_hot with 3.6 V, again mid-release. A harder block test, ten wakes
after off pulses of 40 ns to 1.2 us in one run, at the five corners, five
supplies and codes 0, 1 and 63 (75 runs, 750 releases), stopped 2 runs with
the cell as it is, 4 with ngspice's rshunt at 1e12, 5 with trapezoidal
integration, 3 with a longer latch load, 2 with 1 pF on ib, and none with
60 fF rather than 20 fF on rel_n. In the whole DAC that last change made
the turn-off worse (up to 40.7 mV at ss_cold against 28.9 mV), slowed the
code-1 wake at ss_hot until the wake bench's settling check refused it, and
the modes bench at sf_hot still stopped mid-release, so it was taken out.
That CI run stopped once, at ff_hot with 3.6 V in the wake bench.

The cause was then traced, by reading ngspice's transient and OSDI load
code against the runs, to the simulator's handling of a failed step rather
than to one device. When Newton's method fails to converge at a time step,
ngspice cuts the step to an eighth and tries again, and its built-in device
models then start from voltages extrapolated from the accepted history. The kit's MOS
model (PSP 103, loaded through OSDI) takes its terminal voltages from the
last Newton iterate instead, and has no voltage limiting; so once a failed
step has left an iterate far from the circuit's voltages, the model returns
inf or NaN there, and every smaller step starts from the same NaN until the
step is too small. On this reading the trigger is an ordinary failed step,
met where the latch's regeneration starts inside a long step; the failed
iterate itself was not printed, since ngspice has no switch for it. The same
block test with Sparse 1.3 in place of KLU stopped 2 of 75 runs, with 50
iterations a step (itl4) the deterministic failing block deck stopped at the
same time, and with every MIM capacitor and every rppd replaced by ideal
parts 2 of 75 still stopped, which fits a cause in the step control rather
than in one device. ngspice's truncation-error tolerance (trtol, 7 by
default) sets how long the steps grow while the latch drifts towards its
flip. The block test was then run four times, with the off pulses scaled
by 1, 1.13, 1.27 and 1.41 (300 runs, 3,000 releases): 6 runs stopped at
trtol 7, none at trtol 2 and none at trtol 1, at 1.10 and 1.35 times the
CPU time of trtol 7. The failing wake deck of the CI run (ff_hot, 3.6 V)
runs through at trtol 2 in 367 s of CPU time. Every bench now runs at
trtol 2, set once in the sign-off configuration, and the datasheet asks an
integrator for the same. The circuit itself is unchanged by this; a release
latch that stays free of failed steps at ngspice's default tolerance was not
found (Design review, W7).

*The code-0 wake at power-up.* With the release driver in place,
``powerup_vout`` read 12.6 mV at ss_cold (limit 10 mV, met at 7.9 mV in
the run before it). At the release comp was still 0.16 V above vss: while
the push lifts x, XCC drags comp up, and the 7.5 uA sink then sat near its
limit. When the Miller T-switch joined comp to the pin, that charge pulled
x down and the pin rose. The sink is now six times the diode (15 uA); in
the block decks comp sits within 30 mV of vss at the release, and the
code-0 wake at ss_cold overshoots by 5 mV rather than 7 mV.

*The comp pull-down length.* The comp pull-down was two 0.3/40 um NMOS in
series, outside the kit's 10 um length range (W3), and the model put 7.4 V
across one of them. A single 0.3/10 um device in their place made the kick
on vcmp at turn-off 16.5 mV at ff_hot, code 63, and took x to -79 mV in the
block decks, against 9.375 mV. The pull-down is now a 0.3/0.45 um switch
gated by the slow pull-down node with about 1 MOhm of rppd under it (XCDS,
XRCD), which pulls as slowly as the long stack did. The input gate's
pull-down XGP stays 0.5/40 um: a 0.3/10 um device, or a switch with a
resistor, there pulled the pair's gate fast enough to kick vcmp by 15 to
18 mV at turn-off, so W3 stays open for that device.

*rhigh at rest stopped ngspice.* With rhigh for the 1.6 MOhm on the slow
pull-down node and for the comp pull-down, the step bench at ss_cold and
vdd 3.6 V and the modes bench stopped with too small a timestep while the
follower was off, with almost no voltage across those resistors. An ideal
resistor in their place let both through. The slow pull-down is now
250 kOhm of rppd with 0.9 pF of MIM (XRD, XCDN), about the 260 ns that the
rhigh gave, and the comp pull-down is rppd as above.

*The reference node at a fast edge.* After that, the same step run stopped
at 7.005 us with the trouble reported at vref, the node that the 10 kOhm
source of the fixture feeds and that only the reference amplifier's gate
loads. A charge tolerance of 1e-16 let it through but cost 57 % more CPU
time on that bench. The top cell now puts 1 pF of MIM on vref
(XCvref_filter), which the integrator's reference sees as a small load, and
the run completes with the benches' default tolerances.

*Terminals beyond the rails at turn-off.* The stress runs of the wake bench
(largest voltage across two terminals of any follower device) read 298 mV
beyond vdd at tt with the cell as first built into the top cell. Six causes were found, five of them in block decks at the five corners,
both supply ends and codes 0, 1 and 63 (exploratory, schematic):

- The push and the comp sink each had the switch gated by on_n next to the
  current source and the one gated by rel next to x or the sink's gate, so
  at turn-off the node between them was left joined to neither and was
  pumped above vdd as x fell. With the two switches
  turned round (the release switch at the source, held at vdd while off,
  and the enable switch at x), that node stays within 68 mV of vdd.
- The clamp's compare node cmp and the push's source node push_bias were
  lifted by the switch edges to vdd plus 95 mV, with nothing to pull them
  back above vdd. 60 fF from each to vdd (XCM, XCPB) holds them within
  45 and 65 mV of vdd.
- The node between the two series PMOS of the enable NOR floated once the
  upper one was off, and when vcore fell in the power-up bench at ss_cold
  the complements' edges lifted it to vdd plus 170 mV. A 0.3 um PMOS
  gated by the NOR's output (XPOK) holds it at vdd whenever the upper PMOS
  is off.
- The NAND's input rel_f, held at vdd by a 1 um PMOS while the follower is
  on, was lifted to vdd plus 130 mV by the NAND output's fast rise at
  turn-off. 60 fF from rel_f to vss (XCRF) holds it within 47 mV of vdd.
- The source node rose to vdd plus 140 mV when the source switch's gate
  went up, because the 0.5 um keeper XSU is weak beside XSP's gate
  overlap. At 2 um it stays within 82 mV of vdd.
- At code 0 comp floated on the Miller capacitor at the pin's level while x
  fell 0.7 V, and went to 0.45 V below vss, which put vdd plus 0.45 V
  across the comp pull-down switch once its gate rose. A direct 0.5/0.45 um
  switch across the Miller capacitor while off kept comp at -39 mV or
  above, but left comp at x's level after a 50 ns off, and the wake after
  that pulse overshot by 46 mV at ss_cold (limit 37.5 mV). The same switch
  gated by 'down' kept comp only at -0.19 V, because x falls before that
  node rises, and at tt and 3.3 V one such run stopped ngspice at the
  release edge. The cell has the switch gated by on_n with 40 kOhm of rppd
  in series (XCZ, XRCZ): the Miller capacitor then discharges with a time
  constant of about 95 ns, so comp follows x down after a long off and
  keeps most of its charge through a 50 ns one. comp stays at -69 mV or
  above, and the wake overshoots after the pulses are 4 mV or less at code 0.

*Current with en low and oe high.* The output follower's enable gate had a
0.3 um PMOS keeper from vdd to the NOR's stack node, gated by the NOR
output, so that the node would not float while en_n held the upper PMOS
off. With en at 0 and oe at 1 the NOR output is low, so the keeper was on,
and through the lower PMOS (gate oe_n, low) it fed the NMOS that holds the
output low: the DAC drew 62.6 uA from vdd at tt in power-down. The power-up
bench showed it when the sleeping DAC's en was tied to vss, and a DC
operating point of one DAC gave the same figure. The standby bench took oe
to 0 before en, so no row saw that state. The keeper is now an NMOS from
the stack node to vss gated by en_n (XNOK): the node only floats while
en_n is high, the NMOS is on exactly then, and the lower PMOS then joins
two nodes that are both at vss. The standby bench now also powers down
with oe left at 1 and takes the worst of both orders for ``idd_off``,
``vcmp_off`` and ``vout_leak``. At tt that state draws 0.0185 uA with the
new keeper and 62.6 uA with the old one (``signoff sim ... standby
--corner tt``, schematic with the extracted string, 2026-12-24).

The macro in an integrator's deck
---------------------------------

All runs in this section other than the sign-off benches are exploratory
decks outside the project, on the schematic cells with the extracted string,
the kit's corner libraries and the benches' options (reltol 1e-4, Gear, KLU,
trtol 2). Where a run is named by a commit, its cells were taken from that
commit and the rest of the deck was the same.

*Three DACs without an operating point.* With the cells of the commit that
added the detector's nodeset to the benches (the follower of the modes),
three DACs in one deck at codes 1, 32 and 63 with en and oe tied to vcore
failed dynamic gmin, true gmin and source stepping at tt, and the transient
fallback then stopped with too small a timestep, trouble at vref. It failed
the same way with the nodeset on each detector and without it, so the
nodeset never helped there. With only that follower replaced by today's
follower, whose enable gate reads the shifters' complements, the same deck
converged in 2,793 iterations. Today's cells with only the follower of the
modes put back failed again. The cause was the follower reading the
shifters' true outputs, which follow latch nodes that only the narrow latch
PMOS lifts. Those outputs sit mid-rail over a range of gmin, and a
half-enabled follower turned the continuation back there (see "Operating
point with the switched follower"). That is fixed in the follower, and the detector played
no part in it.

*The nodeset on the detector.* The benches carried ``.nodeset
v(xdut.xcore.rst)=0 v(xdut.xcore.xdetect.sense)=0`` because one DAC's
operating point had failed every stepping method at ss_cold on mismatch seed
25. The transfer deck that signoff writes, with the seed's mismatch and its
control block cut to one operating point at code 0, converged on all 30
seeds at each of the five corners without the nodeset (150 of 150). Seed 25
also converged there with the follower of the modes and with the follower
before it, so the failing run could not be reproduced, and the deck that
failed is not on record.

With today's cells and no nodeset, one DAC converged at the five corners at
codes 0, 1, 32 and 63 (20 of 20, 1,323 to 2,748 iterations), and three DACs
at codes 1, 32 and 63 converged at the five corners (1,963 to 2,793
iterations). The three-DAC deck also converged at ss_cold on mismatch seeds
1 to 10 and 25 (3,294 to 4,533 iterations), at ss_cold and sf_hot with vdd
at 3.6 V and at ff_hot with 3.0 V. With the first of the three off (en at
vss) and the second in comparator mode (oe at vss), it converged at tt and
ss_cold, and five DACs at codes 0, 1, 31, 32 and 63 converged at tt, ss_cold
and ff_hot. Every whole-DAC bench now runs without a nodeset, and each is
void when its log shows an aborted analysis or the transient fallback. A
``signoff sim`` run of transfer, step, loop_ref, loop_out, supply, standby,
wake and modes at the five corners, with both supply ends where a row asks
for them and nominal devices, completed all 50 runs with every operating
point reached by gmin stepping. The figures that the datasheet quotes from
the last CI run with the nodeset came back unchanged, such as ``turnoff_en``
at 28.9 mV and ``wake_oe`` at 1.77 us (ss_hot, vdd 3.0 V).

*Where the continuation is slow.* Every operating point of the whole DAC
still fails its direct Newton solve and is reached by dynamic gmin stepping.
In the three-DAC deck at tt (``set ngdebug``) the steps bunch up near 0.4 uS
and between 2 and 7 nS of gmin. Operating points with ngspice's rshunt on
every node at two values in each range show what moves there. From 0.45 to
0.35 uS the latch nodes that must be high in all eight shifters of each DAC
sit near 2.7 V and move by 0.14 V, because only the 0.3/3 um latch PMOS
lifts them against the shunt, and the reference follower's mirror node moves
from 0.04 V to 0.6 V as its first stage comes out of its rail. From 6 to 4
nS the detector's ten-device PMOS load, which carries 20 to 45 nA, gives way
to the shunt, and its inner nodes move by up to 1.9 V while sense and rst
stay at vss. Neither range stops the continuation today. A detector with
hysteresis adds a loop of positive gain, and if that loop closes over the
shunt range of either of these stages it can fold the path, so a new
detector must keep its state with vcore present as the one that the shunts
favour (sense and rst at vss) and must not take its feedback from nodes that
only a nanoampere load lifts.

*The skewed code change.* A change 32 to 31 with 20 ns bit edges and d5 20
ns late had stopped ngspice at ff_hot with too small a timestep at vref. In
a deck of that change at 6 us, the cells of the commit named above ran
through at ff_hot without the 1 pF that vref has carried since (see "The
reference node at a fast edge"), and today's cells ran through in bench
``skewed_step`` at the five corners. The stopping run was not reproduced, so
it depended on details of its deck that are not on record. The skewed change
passes through code 0 on its way up and code 63 on its way down, so vout
moves by about 75 to 120 mV and vcmp by 170 to 460 mV for tens of
nanoseconds. No row limits that glitch, because the specification's glitch
rows assume bits that change together. The bench prints it.

*Benches with no script of their own.* ``supply`` and ``standby`` print
their figures from the deck, so nothing read their log, and a transient
fallback there was only a note in signoff's report. Both now run
``scripts/log_check.tcl``, which voids the run on the same log lines as the
other scripts.
