Design notes
============

Each note records a design failure that was met while the first circuit was
built, with its cause and its fix. Figures come from schematic simulations at
the corner named.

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

Every operating point of the whole DAC needs dynamic gmin stepping from its
initial guess (about 470 Newton iterations), whatever the previous code was.
Solving each code after a netlist reset took 3 s of CPU, and after altering
the bit sources 2 s. With the KLU solver the transfer run takes 68 s of CPU
at tt against the plan's 40 s (``time signoff sim signoff/aitstep.toml
transfer --corner tt``, 2026-12-22). Source stepping, nodesets on the followers,
a DC sweep of the code and a larger iteration limit did not help. The run
stays over budget and is listed as open.

Step overshoot and reference dip
--------------------------------

On the code 0 to 63 step the output overshoots by about 220 mV at tt, because
the output-side mirror device pulls the first-stage output almost to vss
while the pair slews, and that node must recharge before the output NMOS
conducts again. vtop dips by about 260 mV on the same step, far more than the
0.25 pC that was estimated for the tree, and returns within 2 mV in 0.8 us.
The step still settles in 0.9 us at tt. Both are open for the corner work,
where a clamp on the first-stage output is the first candidate.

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
``code0`` and ``floor`` are met at every corner. No fix is made yet; a larger
output NMOS lowers the first-stage output that the floor needs, and the row
stays open in ``signoff/pending``.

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
