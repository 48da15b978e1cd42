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
