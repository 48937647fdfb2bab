Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are
from single runs of the named bench at the named corner (``signoff sim``, no mismatch).

Beta multiplier ran at 35 times its current
-------------------------------------------

A 2.6 kOhm source resistor (rppd, 20 squares) gave 170 uA a branch at typ instead of 5 uA, because
the K = 4 multiplier sat in strong inversion where the current goes as 1/(beta R^2). The resistor is
now 21 kOhm (rppd 1 um by 80 um), which gives 5.5 uA at typ, 3.8 uA at slow_cold and 8 uA at
fast_hot.

Loop crossed over at 10 to 30 MHz with negative margin
------------------------------------------------------

With Kc = 6 and a 1.4 pF Cc2 the loop bench read phase margins of -20 to 0 degrees at typ. Breaking
the loop at vsense showed two causes. Cc2 feeds vsense straight into ea at high frequency, so the gain
stage's transconductance (Kc g_mc1, about 130 uS) drives the gate and output as two integrators. The
fast path through Cc1 and Mf has to be the faster of the nested loops, which needs
Kc g_mc1 < Cc1^2 g_mp / (2 Cg C_L) at no load. We cut Kc to 1 and keep the DC balance on the gate
with a fixed pull-up of six PMOS units, degenerate the input pair with 240 kOhm between the split
tails, and raised Cc2 to 24 pF. Margins at typ are now 43 to 80 degrees.

Mc1 in triode at slow_hot
-------------------------

Raising Mc1's degeneration to 80 kOhm put 0.46 V across it. At VIN = 1.65 V and 125 C the stack of
Mc2's diode, Mc1 and the resistor no longer fitted, Mc1 left saturation, the amplifier output ran to
its top and the output sat at VIN. The degeneration is back at 40 kOhm in both Mc1 and its replica in
the amplifier's mirror.

A large Cc1 costs the margin at load
------------------------------------

Cc1 of 10 pF cut the typ undershoot from 297 to 143 mV but left margins of 16 to 26 degrees from
0.1 to 20 mA. At high frequency the fast path is a transconductance g_mf from vout into the gate
node, so with the gate and output as integrators it needs g_mf >> Cc1^2 g_mp / (Cg C_L). Mb's local
boost does not help there, because its own loop is limited by the pole g_mf/Cc1 at gb. Cc1 is
2.5 pF in the first cut, and the step rows stay open.

Stronger local loop went unstable
---------------------------------

Mb at 4 um by 1 um with Ib = 2 Iu and C0 cut to 0.2 pF oscillated in the step bench at typ. The local
loop's crossover g_mb/C_gf then lay above the pole g_mf/Cc1 at gb. Mb, Ib and C0 are back at
1 um by 4 um, Iu and 0.6 pF.

Operating point by the transient fallback
-----------------------------------------

At slow_cold and fast_cold the loop bench's operating point converges only through ngspice's
transient fallback at loads of 0.1 mA and more, even with node sets on vout, the gate, ea and the
bias lines. signoff notes this on every such run. It is still open.

Loop gain from a near-singular probe matrix
-------------------------------------------

The double-injection formula that inverts the probe's current matrix failed on the regulator,
because the sense side draws almost no current and the matrix is singular to 1e-14. The same loop
gain is now taken from the admittance matrix, whose voltages are well conditioned, and the known-answer
tests pass unchanged.

Sequencer cosimulation
----------------------

* An adc_bridge with a band between in_low and in_high gives x inside it, and Icarus takes 0 to x and
  x to 1 as two rising edges, so 20 ns clock edges counted twice. The bridges have one threshold at
  0.6 V.
* Without a timescale, ivlng advanced Icarus in 1 s units and no output moved. The RTL sets
  1 ns / 1 ps.
* ngspice neither expands nor keeps the case of ``$ROOT`` in an ivlng ``sim_args`` and goes on after
  failing to open the file. The benches keep ``$ROOT``, which signoff replaces, and a hand run
  substitutes it first.

Pass gate could not rise to VIN at 125 C and 1.65 V
---------------------------------------------------

At slow_hot the dc bench read +17.7 % at no load: the Mc3 and pull-up PMOS devices, at the density
of the bias units, left saturation 0.3 V below VIN, so the gate could not shut the 4 mm pass device
against its leakage. Mc2, Mc3 and the six pull-ups are now four times wider (32 um by 2 um) and the
pull-ups take their gate from a low-density diode of their own. They stay saturated to within
0.15 V of VIN and the dc bench reads +1.3 % there.

Dropout over the limit with a 2.5 mm pass device
------------------------------------------------

With the architecture's 2.5 mm the dropout bench read 362 mV at slow_hot against the 300 mV limit,
because the gate could not be pulled below its 0.35 V floor. The pass device is 4 mm by 0.5 um
(160 fingers), which gives 250 mV, at the cost of a larger gate capacitance for the transient.

Tail degeneration costs offset
------------------------------

The 240 kOhm between the amplifier's split tails lowers its transconductance for the loop, and in
doing so raises the input-referred offset of the folded mirror and cascodes: the dc bench with
mismatch read 6.9 % (3 sigma) at typ and 20 % at slow_hot. Removing the degeneration dropped the
no-load margin to 3.6 degrees in the loop bench, so it stayed in the first cut.

It is now removed, and the two tail devices form one tail of 2 Iu, because the scheduled fast paths
are to set the loop's speed. With 30 samples at slow_cold the dc bench reads -0.60 to +0.44 %
(3 sigma, 24 December 2026, 15:49 UTC). The other corners have not been run with mismatch yet.

Load step: three attempts that did not reach the limit
------------------------------------------------------

On the committed circuit the step bench reads 340 mV of undershoot on the rising edge and 380 mV
of overshoot on the release at typ, against 80 mV each (whole run W2). The main path's transconductance from vsense to pass-gate current at the step's
frequencies is about 25 uS (Mc1 behind 40 kOhm, Kc = 1), and the discharge path moves only
Cc1 x dVout of charge into a gate of about 10 pF. Both were set by phase margin. Treating the loop
as proportional (Gm_p) and derivative (G_d, the effective capacitance from dVout/dt to gate current)
control, the margin needs about Gm_p < G_d^2 g_mp / (3 Cg C_L), while tracking the 20 mA/us ramp
within 40 mV needs Gm_p g_mp > Cg k / 40 mV, about 5e-6 S^2. At no load (g_mp near 0.5 mS) that
asks for G_d near 200 pF, and at 20 mA for 1 pF: the fast paths would have to be scheduled by the
pass current over two decades, with their own delay well under 10 ns. None of the three attempts
managed that, and none is in the design.

1. Class-B boost stages that pull the gate down or up while the output is outside a window, with Cc1
   switched in only while they act: 87 mV and 54 mV at typ, but loop margins of 8 to 17 degrees at
   fast_cold, and the output held 48 mV low at fast_hot.
2. A block of dead-zone boost stages (a fall-rate detector from a 5 pF MIM through a common-gate device,
   and a window pair on vsense and vref with an 18 mV dead zone, both mirrored onto the gate). With a
   gain of 20 they relay-oscillated at 3 V peak to peak; with gains of 5 to 10 and a pass-replica
   limiter the best was 88 mV and 336 mV at typ, with a +-80 mV burst after the first kick and the
   window pull-down still on at 20 mA DC.
3. The same idea with the window pair's tail scheduled by a 1/1000 pass replica (about Iu^2/I), a
   ratio-set dead zone and small rate capacitors on the pair: 90 mV and 52 mV at typ in the step
   bench, with 25 MHz ringing for 0.5 us, 30 uA more quiescent current, and loop margins of 0.5,
   86, -1.7, 3.6 and 29.5 degrees at 0, 0.1, 1, 5 and 20 mA.

The step rows stay open with the committed circuit's figures; a fix needs the fast path rebuilt
with the two-decade scheduling above, or a gate buffer that lowers Cg seen by the gain stage.

Loop bench linearised at an unsettled point
-------------------------------------------

Where the loop bench's operating point failed (5 and 20 mA at typ, most loads at fast_cold),
ngspice's transient fallback ran its default 10 us and stopped with the output 50 to 60 mV low, and
at 0.1 and 1 mA the two injection runs of Tian's method sat at different points (1.16 and 1.20 V).
A copy of the bench deck that printed the pass device's operating point after each AC run showed
it while the loop model was being compared with the bench. The bench now runs the fallback for 60 us (``optran``), after which both runs sit at
the settled output at every load; the typ margins moved by under 0.1 degree.

Self-test bench ran past its time limit
---------------------------------------

The whole-circuit self-test first failed at its operating point: with VIN at its full value the
operating point did not converge (gmin and source stepping and the transient fallback all failed,
with a singular matrix reported inside bist_load). The bench now ramps VIN from 0 V, so the
operating point is the unpowered circuit, and releases the sequencer once the output has settled
from its start-up overshoot. It then ran past 25 minutes at typ. Each 2 ns edge costs about 50 time
points at the project's reltol of 1e-4, and with the latches, the level shifters and the test load
switching the bench takes about 600 points a clock cycle over 480 cycles. At reltol 1e-3 it was
twice as fast but stopped with 'timestep too small' on a ladder tap during the load step, and the
cosimulation reported time going backwards, so the bench keeps 1e-4; the run's time limit is
raised with patience = 2 instead, and the architecture's 300 s budget for the bench stays open
(next entry).

Where the self-test bench's time goes
-------------------------------------

A typ run took 2,230 s of one core: 222,000 accepted and 81,000 rejected time points, 2.25 ms per
Newton iteration, 80 % of it in about 265 PSP evaluations. A cycle takes about 215 points with only
the clock running and 545 in test mode, at 3 to 100 ps through each clock edge in the level
shifter, the latches' clock buffer, their regeneration and the SR latch. The steps are set by the
truncation-error floor of the small devices, trtol times reltol times chgtol: with XSPICE devices
ngspice cuts trtol from 7 to 1, so the floor sits 70 times under ngspice's default. 10 fF on the
internal nodes of the latch and the level shifter changed the points by under 3 % (with xtrtol=7),
so no near-zero-capacitance node sets them. ``set xtrtol=7`` halves the points, and chgtol 1e-12 on top cuts them to a fifth of
that, but all seven whole runs with xtrtol=7 stopped with 'timestep too small' (12.25 to 37.6 us),
each where a 0.4 to 5 ns step lands on the clock level shifter's cross-coupled pair as it snaps
over; resumed from that point with trtol=1 the run goes through. The bench therefore keeps the
project's tolerances and takes only what leaves its figures alone: KLU instead of Sparse 1.3, which
from the unpowered operating point kept a pivot order with 13,800 fill-in entries at -40 C against
3,100 at typ and took 1.7 instead of 0.19 ms a factorisation (half of each cold run; KLU: 4,900 and
0.26 ms), a clock that starts 1.1 us before test_en instead of 1.9 us, and a stop 0.25 us after
done. A 50 ns maximum step, with KLU, stopped the slow_cold run on its third clock edge.

The test-mode shift read 43 mV because at 10 us the output was still 62 mV under its final value
(it settles with a time constant of 2.5 to 6 us over the corners). The sequence now starts at 41 us,
and the shift compares 1 us before test_en with 1 us before load_en.

Runs on the first circuit (24 December 2026): ngspice by hand on the deck that ``signoff sim``
writes, user CPU from ``time``, at most two at a time on the 8-core machine while other work shared
it. The old bench with KLU and a 50 ns maximum step gave the same figures at typ (count 51, 246.1 and 276.2 mV, DC error
-6.83 against -6.85 mV). The new bench: typ 1,812 s (old bench 2,233 s), count 51, 248.0 and
276.2 mV, DC error -1.1 mV, shift 0.20 mV; slow_cold 1,634 s (60 minutes in W2), count 60, 218.9
and 270.4 mV, shift 0.42 mV; fast_cold 2,124 s (over 60 minutes in W2), count 45, 255.0 and 261.6 mV, shift 0.11 mV. A run is
still five to seven times the 300 s budget,
and five of them make about 150 CPU minutes, so CI's budget is not met either and patience = 2
stays. Meeting it needs about 70 points a cycle, which ngspice got to only with the looser steps
that fail on the level shifter's snap.

Runs on the circuit with the dump's drain on vout (24 December 2026, ngspice by hand on copies of
the deck that ``signoff sim`` writes, beside up to six other runs; the two reltol 1e-3 runs with
chgtol 1e-14 and 1e-13 used two threads, the others one). The bench with
the project's tolerances took 224,000 time points at typ (count 0, 32.83 mV under, 20.37 mV over).
reltol 1e-3 took 105,000 points and read 32.81 mV. reltol 1e-3 with chgtol 1e-13 took 54,000 points
and read 32.98 mV. reltol 1e-3 with chgtol 1e-12 stopped with 'timestep too small' at 42.5 us, on
the level shifter's snap again. The project's reltol with chgtol 1e-12 took 55,000 points and 12
minutes, and gave the same count and the same deviations within 0.01 mV. The bench now keeps
reltol and sets chgtol to 1 pC, which loosens only nodes that hold under 1 pC. A cycle then takes
about 121 points: about 45 at each clock edge and 18 in the latches' regeneration. That is still
over the 300 s of the architecture's budget.

At fast_cold the bench with chgtol 1 pC stopped with 'timestep too small' at 66.5 us (on the
circuit before the dump's mirrors were shortened). On the final circuit a 2 ns step
limit on top of it, and chgtol 0.3 pC instead, each ended in "time reversal" from the Icarus shim of
d_cosim (at 82.2 and 65.2 us), where ngspice steps back across a time that the sequencer has
already seen. The bench keeps chgtol 1 pC, which runs at typ, and fast_cold gives no count. The
project's tolerances have not been run at fast_cold on the final circuit.

Runs of 25 December 2026 on the final circuit at typ, ``signoff sim`` in copies of the project,
one thread each, at most three at a time on the 8-core machine, user CPU from ``time``. The bench
as committed took 631 s alone and 555 s beside two others: 54,860 accepted and 15,135 rejected
time points, 299,000 Newton iterations (4.3 a point), 1.75 ms an iteration, of which 83 % is the
matrix load. A ``perf`` profile of the deck (one thread) puts 52 % of the time in the PSP model's
evaluation and 17 % more in pow, log and exp, with 2.9 % in the resistor model: about 345 PSP
devices are evaluated at every iteration, 74 of them in the two latches and 74 in the test load.
Three more settings were tried on the same deck. reltol 1e-3 (with chgtol 1 pC) and chgtol 10 pC
(with reltol 1e-4) each stopped with 'timestep too small' at 42.65 and 42.15 us, within 2 ns of a rising
clock edge in the first test cycles, the step falling to 1.25e-20 s (which device, these runs did
not record). trtol 20 changed nothing:
ngspice sets trtol to 1 whenever XSPICE devices are present (its log says so), and the run took the
same 54,860 points. The time a run takes is therefore set by the device evaluations at about 120
points a cycle, and the looser steps that would halve it stop the run at a clock edge; the 300 s
stays unmet and selftest_cpu stays in signoff/pending.

The assist pulls the output far below after a release
-----------------------------------------------------

With the 0, 20, 0, 20 mA step bench the worst undershoot of W2 is not on a rising edge: after the
release the output overshoots 330 to 446 mV and then falls 374 mV below its level before the
release at typ and about 500 mV at slow_cold and fast_cold. The assist senses the pass gate, not
the output, so it stays on for as long as the gate sits near VIN, even once the output is low; the
step bench did not record the gate or the assist current, so this cause is read from the circuit,
not from the run. The assist is now referred to the amplifier's own level (the entries below). In
the step bench at typ (24 December 2026, 15:55 UTC) it peaks at 478 uA during the overshoot and
lets go about 5 mV above the level; the output then still falls 104 mV below its level before the
release, but the assist is off by then (a copy of the deck that saved the assist and pass
currents). That dip comes from the 10 uA bleed, which moves 100 pF at
0.1 mV/ns while the loop takes about 1.5 us to bring the pass gate down from VIN.

Test load's tail current a quarter of its plan
----------------------------------------------

bist_load's reference amplifier took its tail from nb with a 1 um by 4 um device, sized for a bias
diode of 2 um by 4 um, while ldo_bias's unit diode is 4 um by 2 um; the tail carried about an
eighth of Iu instead of half. Its bench fed nb from a diode of the assumed size, so it did not
show. The tail is now 2 um by 2 um (Iu/2) and the bench's diode is the real unit; the bist_load
bench reads 22.6 mA at typ and 20.2 to 25.4 mA over the corners (W2).

Discharge path's local gain collapses at slow_hot
-------------------------------------------------

The discharge_op bench, once it gated a row, read g_mb R_b of 0.85 at no load and 0.52 at 20 mA at
slow_hot, against 10, while the other corners read 115 to 184 (W2). At 125 C and VIN = 1.65 V, gf
sits 0.17 V under VIN, so Ib's PMOS source leaves saturation and stops being a high-impedance load.
Not fixed yet: Mb or Ib must be resized so that gf stays at least a saturation voltage under VIN.

Loop margin without the tail resistor
-------------------------------------

The loop bench at typ read 46.7, 85.1, 57.9, 47.0 and 45.7 degrees at 0, 0.1, 1, 5 and 20 mA with
the tail resistor (24 December 2026, 14:55 UTC) and 7.2, -79.5, 56.2, 46.2 and 45.3 degrees once
it was removed (15:01 UTC). With the amplifier's second output and the cascoded mirror in place
the figures are 3.7, -105.4, 53.8, 46.0 and 45.9 degrees (15:40 UTC). At 0.1 mA the phase crosses
-180 degrees near 12 kHz, well below the crossover. At no load the output limit-cycles with about
20 mV peak to peak in the dc bench at typ (15:49 UTC), and at slow_cold 21 of 30 mismatch samples
do the same (15:49 UTC). The assist clips the tops of that ripple, which is why the dc bench reads
up to 1.3 uA of assist current at no load and 2.4 uA at 20 mA (sample 9, which also oscillates at
20 mA), against under 1 fA in every quiet sample. This is not fixed here. The scheduled fast paths
must restore the margin, and the loop model's test at typ and no load
(``test_extraction_at_typ_no_load``, 30 to 70 degrees) fails until they do, since the model now
gives -32.5 degrees. With the redesigned core the test passes (the entry below).

Loop model lost Mf in the redesigned core
-----------------------------------------

On the redesigned core the loop model stopped with "no Mf". The role finder took Mf and the dump,
which share Cc1's end gb, for a steering pair, and so no device was left to draw on the gate from
gb. A net that a capacitor from vsense reaches is now the capture node of the discharge path and
never a steering node. Mf and the dump are stamped whole on gb, with their gates on their own rows
behind the diodes to the base, and the model gained the fast pair with its tail and mirrors, the
pole of Mc2's node and the matched sink's gate.

Two paths that we did not expect to matter set the margin at load. Mf's replica is mirrored onto
the gate 7.7 times over, and at 30 to 50 MHz the current through Mf's C_GS sets its gate apart
from the base, so the replica carries a derivative current into the gate. At 20 mA and 50 MHz it
is about a third of Mf's own. The matched sink's C_GD lifts its gate with gb against a diode of
about 94 uS, so at 20 mA the sink's 2 mS takes part of Cc1's current, and holding that gate at AC
ground costs 2.5 degrees. Both are now in the model.

The model's margins beside the loop bench at typ follow. The bench ran on 24 December 2026 at
16:36 UTC, and ``python3 -m ldopy.loopmodel --bench`` read its files at 16:59 UTC.

.. list-table::
   :header-rows: 1

   * - load (mA)
     - 0
     - 0.1
     - 1
     - 5
     - 20
   * - model (deg)
     - 48.9
     - 44.8
     - 58.8
     - 59.2
     - 49.3
   * - loop bench (deg)
     - 45.1
     - 46.6
     - 58.8
     - 59.8
     - 48.2

At no load the model reads 3.9 degrees high, because it holds the bias lines at AC ground. At that
point the assist sits at its threshold, so the amplifier's second output swings its trip node,
which couples onto pb through the gate capacitance of its bias stack. pb then moves every PMOS
source, and Mf's gate bias among them reaches the gate through the replica's mirror. We checked
this on a linearisation of every device at the same operating points: it reads 44.5 degrees, and
47.8 with pb held, where the model reads 48.9. The other loads are within 2 degrees of the bench.

An assist that switched overran by a volt
-----------------------------------------

The first assist referred to the amplifier was a comparator. Its node tripped a PMOS driver, which
switched the 1 mA pull-down fully on. One milliampere moves 100 pF at 10 mV/ns, so the 100 ns that
the comparator took to turn off pulled the output from 1.58 V to 0.45 V. This was seen in an
open-loop deck at typ with the pass device held off and the output released from 1.58 V. The
pull-down is now proportional. Only the excess current beyond the threshold passes a current gain
of 16, and a second stage above about 60 mV adds a gain of 8, so the current has almost died away
when the output reaches the threshold. The mirror units are 3u/3u rather than 4u/4u, which
shortens the mirror's lag at some cost in matching. In the same deck the output ends 4.6 mV below the level at
typ and 10.9 mV below at fast_hot, most of it from the bleed during the last 40 ns.

The mirror diode collapsed in a large overshoot
-----------------------------------------------

With 2 Iu in the tail and 2 Iu in each side's folding sources, a large overshoot took the whole
tail to the sense side, the sense-side fold fell to zero and the mirror diode dropped to 0.36 V.
The second output's replica sink hangs on that diode, so the assist stayed on until the diode had
recharged, about 100 ns after the output was back (open-loop deck at typ). The folding sources now
carry 2.5 Iu a side, so each fold keeps at least Iu/2.

The second output took an offset from its drain level
-----------------------------------------------------

The second output sits at the assist's diode, 0.45 to 0.65 V, while ea sits near the mirror diode
at about 1.1 V. The mirror outputs then ran at different V_DS, and at the amplifier's balance the
second output already carried 48 nA at typ and 211 nA at fast_hot, against a trip point near
0.35 and 0.5 uA (open-loop sweep of vsense with ea held at the mirror diode). The mirror outputs
are now cascoded from a bias at the cascodes' own density. In the same sweep that halves the error
at typ and the cold corners (29 nA at typ), but not at slow_hot and fast_hot (120 and 261 nA),
where the cascodes have too little headroom under the diode. There it still lowers the trip point
by a few mV.

Fast paths scheduled by the pass current
========================================

The entries below were met while the fast paths were rebuilt around a 2 mm pass device and a
replica of it. Unless an entry says otherwise, the figures come from ``signoff sim`` runs of the
named bench at typ on 24 December 2026, between 15:00 and 17:00 UTC, one run a figure.

Cc1's current was steered after Mf, where the load could not speed it up
-------------------------------------------------------------------------

The first cut split Mf's drain current between the gate and VIN with a translinear pair and
cancelled the steered DC with a replica of the pair. The step met its rows at typ (73 mV under,
52 mV over), but the loop read 40, 15, 8.5, 9.7 and 30 degrees at 0, 0.1, 1, 5 and 20 mA. The
drive admittance from vsense into a held gate showed why: Cc1 (10 pF) reached the gate through a
pole near 4 MHz, set by g_mf/Cc1, whatever the load, and Mb's boost did not help above a few MHz.
The steering now happens at gb. A dump device with its source on gb takes a load-dependent current,
so the gate's share falls and gb's conductance rises with the load.

A sink that led its dump made the schedule regenerate
----------------------------------------------------

The dump's sink was first mirrored straight from the replica, while the dump's gate followed
through two more mirrors. During a load rise the sink moved first and took the difference through
Mf, which pulled the gate down and raised the pass current further. With ten times the replica
current in the dump the loop read 29 degrees at 1 mA with a resonance near 3 MHz, and with 20 times
the rising edge overshot by 167 mV. The sink and the dump's gate now come from two identical
branches (XMPX and XMPK into two like diodes), so they move together.

gb sat at 0.1 V and Mb in triode
--------------------------------

With Mb at 40 um and the follower at 20 um, gb sat near 0.1 V, the Is sinks ran in triode and Mb's
loop had no gain. Mb is now 2 um by 1 um and the follower 80 um, which puts gb near 0.24 V at typ.
This is still at the edge: the discharge_op bench reads Mb's V_DS 14 mV under its V_dsat and a local
gain of 6.4 at no load and 4.3 at 20 mA, against 10. A wider Mb or higher diodes moved gb enough to
starve the sinks, and the output collapsed under load, so these rows stay open.

The pair's reference input held the gate up in dropout
------------------------------------------------------

The fast pair's reference device first had its drain on the gate. In dropout the gate fell under
the pair's common source, so that device ran backwards as a follower from vref and held the gate
near vref less one V_GS (0.36 V at slow_hot). The dropout bench read 398 mV at slow_hot. The
reference half now reaches the gate through two mirrors, and the dropout bench reads 265 mV there.

The gain path ran out of range at 125 C and 1.65 V
--------------------------------------------------

Mc3 first returned both I2 and Mf's Is to the gate. At slow_hot the amplifier's output reached its
top at 1.27 V with Mc1 at 8.5 uA, which was not enough, and the output stood 12 % high at no load in
the dc bench. Mf's DC current is now returned by a replica of Mf on ca mirrored onto the gate (XMFR,
XMPF, XMPFO), so Mc3 carries only I2. A diode from ca to the gate (XMST) turns both off in dropout.

The folded amplifier lost its gain near dropout
-----------------------------------------------

With the tail resistor of the first cut the amplifier's folding sources ran out of headroom under
1.55 V at slow_hot, its output stopped at 0.67 V and the dropout bench read 384 mV there. The
undegenerated amplifier with its second output keeps its gain and the dropout bench reads 262 mV.
Its higher gain made the no-load loop unreadable (the return ratio started near 180 degrees at
10 Hz), because Cc2 closed a loop from ea through vsense back into the amplifier. A 3.5 pF MIM on ea
sets the amplifier's dominant pole and the loop reads 45.1 degrees at no load. At 20 pF the no-load
margin was 57 degrees but the step grew to 123 mV, because the amplifier then tracks the ramp's end
too slowly.

Quiescent current at 211 uA
---------------------------

The first balanced set (Is of 8 Iu, its diode at Is, I2 of 4 Iu with two pull-ups) drew 211 uA in
the iq bench against 140 uA. Is is now 5 Iu, the diodes of ca and cx run at an eighth of Mf's
width and current at the same density, the pull-ups are gone and I2's diode runs at Iu/2. The iq
bench reads 138.9 uA. Cutting Is to 4 Iu reached 129 uA but dropped the margins at 0.1 and 1 mA
to 28 and 34 degrees, because the capture at gb slows with Is.

The dump's V_DS at 3.6 V
------------------------

Md runs with VIN across it and its sink with gb across it, so at 3.6 V drain-induced barrier
lowering puts more current through Md than its sink takes, and Mf loses the difference. At
fast_cold the dc bench reads the output 2.45 % low at 20 mA and 3.6 V, and at slow_cold and 3.6 V
it collapses from 10 mA up (Mf at 21 uA against 35 uA returned by its replica, whole-corner runs
of 16:40 UTC). A cascode on Md with its gate on vref mends the dc rows at every corner, but the
release overshoot at typ grows from 65 to 115 mV and the loop bench's return ratio then starts near
180 degrees at 10 Hz. Lengthening Md, its sink and their diodes to 2 um did the same. Both point to
a slow positive loop through the schedule (pass gate, replica, dump and fast pair's tail, back to
the gate's DC balance) that the dump's mismatch happened to cancel.

Fixed by taking the dump's drain from vout instead of VIN (next entry). Its V_DS is then about
0.95 V at every supply, and single dc runs at fast_cold and slow_cold read -0.12 and -0.13 % at
their worst supply, where they had read -2.45 % and a collapse.

The dump's mismatch set the dip under the test load
---------------------------------------------------

The self-test counted 3 samples out of the window at typ although the step bench read 73 mV.
A copy of the self-test deck that stopped 4 us after load_en showed two events: a 30 mV dip when
the test load switches on, and a fall from 1.198 to 1.066 V in 150 ns at 15 mA of the ramp. A
deck with the regulator, bist_load and the divider alone (no latches or sequencer) read 65 mV under
the test load. Its saved currents gave the cause. With VIN across it the dump ran 4.5 uA above its
sink at 200 uA, the difference came out of Mf, and Mf's current fell from 26.0 to 21.7 uA during
the ramp. That is a pull-up on the gate that grows with the load. The main path, scheduled down to
a few tens of uS at 15 mA, needed over 100 mV of error to answer it, so the output fell through the
whole ramp. The fast fall at 15 mA followed a 13 mV kick on pb as the dump's limiter entered
saturation. The undershoot of the step bench sat at 0.78 us into its ramp for the same reason.

With the dump's drain on vout the same deck reads 27.6 mV, Mf holds 26.7 uA through the ramp and
the dump runs 0.5 uA under its sink. The step bench's worst point moves to 33 ns into the ramp, at
no load, and reads 67.4 mV.

The mismatch had also weakened the main path at load, because ea fell by 0.2 V to make up the
missing current. Without it the loop bench at typ read 39.0 degrees at 20 mA. More degeneration
on Mc1, a larger capacitor on ea, Kc = 3 and a larger Rf or Cc2 each moved the margins by under
1.5 degrees. The dump's share moved them: doubling its limit to 4 Iu a diode gave 64 and 71
degrees at 20 and 5 mA, and raising its ratio to the replica from 60 to 108 took 0.1 mA from 42.5
to 52.3 degrees. A ratio of 144 gave 54.8 degrees at 0.1 mA but 52.7 at 1 mA at typ and 34.7 at
0.1 mA at slow_cold, so the circuit keeps 108. With the dump's mirrors then shortened from 2 to
1 um (next entry), W6 reads 48.2, 54.6, 54.5, 74.5 and 71.6 degrees at 0, 0.1, 1, 5 and 20 mA at
typ, 53.7 degrees at slow_hot, whose return ratio could not be read before, 45.8 at slow_cold and
52.0 at fast_hot. Dropout at slow_hot rose from 265 to
290 mV, as the dump now draws up to about 0.5 mA from the output in dropout.

Runs: ``signoff sim`` of one bench at one corner on copies of the working tree, 24 December 2026
between 20:30 and 21:30 UTC. The two decks around the test load were written for this search
outside the repository and are not kept.

The dump turned on late at slow_cold
------------------------------------

At slow_cold the step bench read 116 mV under, 0.2 us after the load had reached 20 mA. The
saved currents showed the dump still off through the whole edge and turning on only after it, when
for a while it ran 19 uA ahead of its sink and Mf lost that current. Its gate mirror on pr was
2 um long at 4.5 times the diode, and with the replica's small current at light load pr could not
move its gates in time. A smaller capacitor on the replica node turned the dump on during the edge
instead and gave 154 mV. Mirrors of 1 um (the same ratio) gave 98.7 mV, and the loop at slow_cold
went from 39.3 to 45.8 degrees at its worst load. The supply ramps of the dc and startup benches
then needed shorter steps (fast_cold dc at 1.65 V and the 1 ms startup ramp at slow_cold stopped
with "timestep too small" at VIN near 1.3 and 0.94 V); with 20 ns and 0.5 us they run through at
every corner in W6. The step still misses at slow_cold. Its worst point stays 0.16 us after the
edge, where the dump turns on, which points at the same transient; the currents of that run have
not been saved yet.

The loop model lost the dump's return into vout
-----------------------------------------------

With the dump's drain on vout, the loop model still took the dump's current from a supply, so the
share of Cc1's current that the dump carries back into the output was missing. The model read 75.9
degrees at 20 mA against the bench's 71.6. It now stamps that current out of vout when the dump's
drain is there, and reads 48.9, 51.1, 52.1, 69.9 and 71.5 degrees at 0, 0.1, 1, 5 and 20 mA at typ
against the bench's 48.2, 54.6, 54.5, 74.5 and 71.6 (bench files of W7, model run of 23:25 UTC).
The same run showed that ``--bench`` looked for loop_v0.txt and the like, while the loop bench has
named its files by load (loop_v_0a.txt) since it began printing a margin per load; the reader now
takes the bench's names, and a test compares them with the deck. The pytest case that expects a
no-load share over 0.8 and a model margin under 70 degrees at 20 mA fails on this circuit (0.77
and 71.5 degrees) and is kept as a listed miss.

A larger capacitor on ea traded the margin for the step
--------------------------------------------------------

W6 reads 44.5 degrees at fast_cold with no load, 0.5 degree short. With 5 pF on ea instead of
3.5 pF the loop benches read 45.5 degrees at fast_cold and at least 45.8 at the other corners, but
the step's overshoot at slow_hot rose from 79.0 to 87.9 mV, over its limit, and the undershoot at
slow_cold from 98.7 to 122 mV (single runs of 23:05 UTC). The circuit keeps 3.5 pF and
phase_margin stays open at fast_cold.

A smaller Cc2 met the margin at fast_cold
-----------------------------------------

At fast_cold and no load the return ratio crosses 0 dB at 3.7 MHz on a phase bump that peaks near
4 MHz, so moving the crossover either way lost phase. A series resistor under the ea capacitor
(2, 5, 10 and 20 kOhm) lowered the margin from 44.5 to 44.4, 44.2, 43.7 and 42.6 degrees, and Kc = 3
gave 44.7. Cc2 sets how much of the output reaches ea above the amplifier's pole, and a smaller
one helps there: 0.6 pF (20 um square) gave 45.1 degrees and 0.4 pF 45.4, where 1.4 pF lost the
operating point. With 0.6 pF the loop benches read 49.1 (typ), 54.4 (slow_hot), 46.6 (slow_cold),
45.1 (fast_cold) and 53.2 degrees (fast_hot) at their worst load, and the step benches 67.3 and
47.8 mV at typ, 53.0 and 37.0 at fast_cold, 79.5 and 49.6 at fast_hot, 94.8 and 77.8 at slow_hot
and 106.9 and 61.8 mV at slow_cold (single runs of ``signoff sim`` on copies, 25 December 2026,
01:00 to 01:12 UTC). The circuit takes 0.6 pF, so phase_margin holds at every corner. It costs
8 mV of the undershoot at slow_cold, which misses with either value, and leaves fast_cold's margin
and fast_hot's undershoot within 0.2 degree and 0.5 mV of their limits.

The dump's late turn-on at slow_cold, with its currents
-------------------------------------------------------

A copy of the step deck at slow_cold that saved the dump, its sink, Mf and the replica (25 December
2026, on the circuit with 1 pF Cc2) shows the dump off through the whole 1 us edge while the
replica current rises from 0 to 24 uA. The 20 pF on rx has to charge to the threshold of the
replica's diode, about 0.6 V at ss and -40 C, so the mirror on pr conducts only as the edge ends,
and then the 108 times ratio takes the dump from 0 to 203 uA in 40 ns. That current comes out of
vout, as a second load step of 0.2 mA. The sink follows 13 uA behind during the turn-on and 4.6 uA
behind at 20 mA, because it runs with 0.17 V across it against the dump's 1.03 V, so Mf's current
falls from 16.7 to 12 uA and the gate rises by 4 mV when it should fall. The output drops from
1.2 to 1.100 V in 160 ns. A smaller capacitor on rx turns the dump on during the edge, where it
takes Cc1's current from the gate (154 mV, entry above). A dump that turns on more slowly after
the edge is worse: a MIM of 5, 10 or 20 pF from VIN to pr, which stretches the dump's turn-on,
gave 176, 213 and 204 mV at slow_cold (single runs of 25 December 2026 with Cc2 at 0.6 pF,
against 106.9 mV without it). This suggests that the loop at 20 mA needs the dump's conductance at gb,
so that the longer the dump stays off after the edge, the deeper the dip. What is left to try is a sink that sees the
dump's V_DS, and a schedule that reaches the dump's limit before the edge ends at slow_cold only.

A diode-connected NMOS from vout to the dump's drain lowers the dump's V_DS from about 1 V to a few
hundred mV, nearer its sink's. At 144 um by 1 um it took slow_cold to 70.6 mV, but typ to 119.0 mV
under and 144.0 mV over, slow_hot to 144.8 and 185.2 mV, and a sink 2 % narrower changed none of
it. At 576 um by 0.5 um the step read 67.0 and 47.6 mV at typ, 70.6 and 54.5 mV at slow_cold and
94.5 and 79.2 mV at slow_hot, but the loop bench's return ratio at typ and no load sat at
-180 degrees with 123 dB of gain from 1 mHz to 10 Hz: the DC feedback through the schedule had
turned positive, and the operating point that the step bench starts from is not a stable one
(single runs of 25 December 2026 on copies). It agrees with the earlier cascode on the dump. The
dump is kept as it is, and the slow_cold step stays open.

The supply ramp stalled the simulator
-------------------------------------

With steps up to 200 ns the dc, iq, dropout and startup benches stopped with "timestep too small"
at 2 to 7 us, while VIN passed about 1.5 V, at slow_cold, fast_cold and fast_hot. With a largest
step of 20 ns a copy of the fast_cold dc deck ran through. The four benches now take steps of at
most 50 ns, and every corner run of them finishes. The core's own start-up bench, on the extracted
core, still stopped at fast_cold with 50 ns steps (5.3 us, VIN near 1.9 V) and runs through with
20 ns.

VIN stepping out of dropout puts 2 V on the output
--------------------------------------------------

The vin_step bench holds 20 mA at VIN = 1.3 V, where the gate sits near 0.1 V, and steps VIN to
3.3 V in 1 us. The output rises to 2.03 V before the gate catches up, because the gate has to rise
by 2.7 V and the amplifier starts from the bottom of its range. It settles within 0.11 % of
1.2 V. Not fixed yet.

A gate pull-up in ldo_assist, mirrored eight times from the current of its second stage (which
acts above about 60 mV of overshoot), took the peak at typ from 2.10 to 1.39 V, but the output
then settled at 0.955 V instead of 1.2 V, and the load step at typ read 230.7 mV under and
108.6 mV over (single runs of 25 December 2026). Some state of the assist holds the gate up once
it has been driven, which these runs did not save; the pull-up is not taken.

The second attempt adds to the tail of the gain path's fast pair instead of pulling the gate
directly: while the output stands above the level the pair's vsense half takes the extra tail
current and pulls the gate up, and below the level the pair's DC cancels as before. Mirrored from
the amplifier's excess output (20 and 60 um against its two 1 um diodes) it gave 1.374 and
1.389 V at typ, but the excess output carries a little current at the level, and the loop bench at
typ then read a reversed return ratio at DC. Taken from the assist's drive diode instead, a fifth
of its current beyond the assist's own threshold of 6.9 mV, it gives 1.375 V at typ and leaves the
loop benches at 49.2 (typ), 47.0 (slow_cold), 45.7 (fast_cold), 52.1 (slow_hot) and 50.7 degrees
(fast_hot); the release's overshoot fell to 62.5 mV at slow_hot, 41.9 at slow_cold, 42.9 at
fast_hot and 27.6 at fast_cold, and quiescent current stays 136.9 uA (single runs of 25 December
2026, 07:50 to 08:10 UTC). The peak is still 55 mV over its limit: the gate must follow VIN at
2 V/us from the moment the output crosses 1.2 V, and a pull-up that grows with the overshoot acts
only once the overshoot has grown.

It is not taken: with it the selftest bench at typ stopped with "timestep too small" at 66.78 us,
1.6 us after the test load's release, where the same bench on the circuit without it passes (count
0, 33.6 mV under the test load). It stopped at the same time with the assist's first stage back at
four times its diode, with the core drawn by the script of commit 52a48b6, with the boost device
moved into the core and the assist's drive node as the port, and with the boost device's drain on
ground so that it did nothing but its port stayed (single runs of ``signoff sim selftest`` at typ,
25 December 2026, 08:10 to 09:05 UTC). A port that carries no current moving the stop points at a
numerical knife-edge in the run after the release, which the fast_cold run shows too (signoff/pending,
ldo:spec:selftest), rather than at the boost itself. What is left is finding that stop, and a
feedforward from VIN's slope to the gate.

Mismatch samples drawn anew
---------------------------

The extracted core's devices take their mismatch in the order in which the extraction lists them,
so every change of the layout draws new samples. With the shielded layout, the 30 samples at
slow_cold give a 3-sigma output error of -4.16 % against 2 % (W13): sample 30 loses regulation at
1.65 V and 10 and 20 mA (1.177 and 1.116 V, the amplifier's output 1.1 V under its diode), and
sample 18 cycles with 7.7 mV peak to peak at 10 mA. The same -4.16 % and 7.7 mV came from copies
with the tail boost (above) acting, with its device at other sizes and with its drain on ground
(dc bench, 30 samples at slow_cold, 25 December 2026, 08:00 to 08:10 UTC), so neither the boost nor
its draw causes them. The unshielded layout of W11 and W12 met the row at every corner (-0.71 %),
a copy with the shields but with the trunks at full height read -0.66 % at slow_cold (single run of
25 December 2026, before 06:40 UTC), and the schematic core had shown such a cycle before (-7.86 % and 12.8 mV in W8), so
the row holds on some draws and not on others. dc_output_mismatch stands open at slow_cold.

Halving the amplifier's cascode biases (Quiescent current read before the schedule settled, below)
changed the core's layout, and with it every extracted sample's draw. The 30 samples at slow_cold
then read -25.44 % at 3 sigma (22:07 UTC): sample 13 loses regulation at 10 and 20 mA (0.903 and
0.686 V) with the amplifier's output at ground, and samples 8 and 21 read -7.45 and -1.35 %. The
same run on the layout before the change still reads -4.16 %, with sample 30 alone out of the
band (22:14 UTC). The schematic core keeps its draws through a change of sizes, so it tells the
change's own effect: every sample moved by -0.02 to -0.04 %, samples 13 and 27 read -2.29 and
-13.23 % before and after, and sample 14, -0.06 % before, stopped with 'timestep too small' at
51.9 us, 5 us into a flat 1 mA stretch with the output, gate and ea settled (22:11 UTC, copies of
the project with the dc deck's probe renamed to the schematic's net). Every current that the
quiescent row could give up lies in the core, so no such change can keep the extracted draws.
In W17 the new draws also put one fast_cold sample at -7.0 % (-4.18 % at 3 sigma, met before).
On the schematic core at fast_cold the change moved the samples by 0 to -0.03 % and left the
failing sample 27 at -2.10 % (single runs of 23:20 to 23:25 UTC, with the dc bench's step limit of
the next note where a run had stopped).

Two capacitors were larger than one MIM may be
----------------------------------------------

The first drawing of the gain stage placed the schedule's 20 pF capacitor as one MIM 115 um square,
and the kit's deck refused it (MIM.g, at most 5625 um2 a MIM). Cc1, 82 um square, is over the limit
too. The layout script now cuts such a capacitor along its width into equal parallel units of the
same length, four of 28.75 um by 115 um and two of 41 um by 82 um, whose bottom plates touch and
whose top plates are joined on TopMetal1. LVS merges the units back into the schematic's device.

The long start-up device was out of reach of a well tie
-------------------------------------------------------

MS2 in the bias block is 100 um long, and with the well ties drawn only as columns beside the
devices its far end lay more than 20 um from one (LU.a). Every row now has a tie bar under it as
well, ptap in the NMOS rows and ntap in each well, joined to the tie columns in Metal1. The ntap
bar and a column each carry their own nBuLay, which left a notch under 1.5 um between them
(NBL.b), so the script fills nBuLay between the two.

The drawn core's wiring cost margin
-----------------------------------

With the core drawn at a 0.7 um track pitch and 0.5 um between trunks, the extracted core read
40.2 degrees at 1 mA at typ (49.1 on the schematic) and 81.2 mV of undershoot (67.3 mV). The
extraction held 50 to 120 fF between neighbouring tracks of sensitive nets (gate and nb 70 fF,
vref and vsense 65 fF, the fast pair's mirror nodes 65 fF), because every net of a row runs on its
own track of the row's channel beside the others. At a 1.4 um pitch with 2 um between trunks typ
read 48.3 degrees and 72.5 mV, and at 2 um and 3 um 49.1 degrees and 71.8 mV, where what is left
is mostly capacitance to ground (gb 238 fF, gate 152 fF, ea 128 fF). The wider channels take the
core from 64,233 to 150,240 um2. With the core extracted at 2 um the loop reads 42.8 degrees at
slow_cold and 41.4 at fast_cold, the overshoot 82.2 mV at slow_hot and the undershoot 100.7 and
84.9 mV at slow_hot and fast_hot, while slow_cold's undershoot falls from 106.9 to 76.7 mV. A
0.3 pF Cc2 with 4.4 pF on ea raised slow_cold's margin to 49.6 and fast_cold's to 42.7 degrees but
moved slow_cold's undershoot to 84.5 mV and slow_hot's overshoot to 87.0 mV, so the circuit keeps
its values. Runs: ``signoff sim`` of one bench at one corner on copies of the working tree, 25
December 2026, 01:50 to 02:20 UTC. Shielding the gate, vsense, vref and ea tracks with ground
tracks, and a more compact placement, are what is left to try.

The next runs took the extracted netlist of the loop bench at fast_cold and struck parts of its
wiring out. With every coupling capacitor between two nets removed the margin at 1 mA read 47.5
degrees instead of 41.4, and with those of the gain block's nets alone 44.3. The largest were
between neighbours in the alphabetical order of a channel or of the trunks: the fast pair's
mirror nodes gm, gn and gp (19 to 20 fF each pair), fr and fs in the amplifier, ca and cx in the
discharge path. The layout script now puts a quiet net (vss, vin, nb or pb) or a grounded
Metal3 shield between any two other tracks of a channel, and a quiet trunk or a Metal4 shield
between any two other trunks, the shields joined to vss by a Metal5 strap above the trunks. That
gave 43.1 degrees at fast_cold and 43.7 at slow_cold, and the core grew to 259,450 um2. Striking
the capacitors to ground of one net at a time then showed gm, gn and gp costing 1 to 1.3 degrees
each: their trunks ran the whole height of the core. Each trunk now spans only its own tracks and
plate straps (ports still reach the top edge), which gave 45.1 and 48.4 degrees, and the three
mirror trunks come first, nearest the rows, with the fast pair and its mirrors moved to the
right-hand end of their rows: 46.3 degrees at fast_cold (1 mA) and 47.7 at slow_cold (0.1 mA).
Runs: ngspice on copies of the loop bench's run folder and ``signoff sim`` of one bench at one
corner on copies of the working tree, 25 December 2026, 05:55 to 06:55 UTC.

Two circuit changes tried on the way did not hold: a steeper fall of the gain path's tail with
load (MTX 10 um) met the margin at both cold corners (45.6 and 46.7 degrees) but took the
release's overshoot at slow_hot to 98.9 mV and at slow_cold to 87.6 mV; with a higher floor
(MTF 2 and 3 um) the no-load margin fell to 43.0 at slow_cold and 37.5 at fast_cold. A 0.3 pF
Cc2 with MTX at 7 or 8 um met fast_cold (45.2, 45.7) but overshot by 88 mV at slow_hot.

The release overshot at slow_hot
--------------------------------

With the shields the release's overshoot at slow_hot read 83.4 mV. Its peak comes in the last
50 ns of the 1 us release, as the load reaches zero and the pass device, now at a few uA, cannot
turn off as fast. The assist's first stage pulled down with four times its drive diode; at six,
eight and ten times the overshoot read 80.9, 78.9 and 77.2 mV, its second stage at twice its
size changed nothing, and at ten times the other corners read 47.3 (typ), 60.6 (slow_cold),
49.7 (fast_hot) and, at eight times, 37.2 mV (fast_cold). The assist still carries 0.17 fA at
no load and under mismatch at slow_cold (dc bench, 30 samples). XMA4 is ten times the diode.

The first 40 ns of the edge at 125 C
------------------------------------

At slow_hot the undershoot (98.2 mV with the trimmed trunks) comes 40 ns into the rising edge,
when the load has reached only 0.8 mA; the output then rings at about 25 MHz for 100 ns. At no
load the pass device runs on the 10 uA bleed in weak inversion, and at 125 C its g_m there is
low. A constant bleed of 20 and 40 uA gave 90.1 and 82.2 mV, but the quiescent row at typ
leaves 3 uA for it. A weak-inversion NMOS from vout, its gate on a tap of the bleed resistor,
adds a bleed that grows steeply with temperature: with the tap at 0.375 V and 8 mm by 2 um,
82.3 mV at slow_hot; at 0.405 V, 76.5 mV but 140.68 uA of quiescent current at typ; at 0.39 V,
79.4 mV at slow_hot, 51.9 at fast_hot and 139.37 uA at typ. The iq bench reads the hot bleed at
2.5 uA at typ, 39.6 uA at slow_hot, 225 uA at fast_hot and 0.01 uA at slow_cold; the supply
current at fast_hot is 547 uA, which no row limits. Both margins, 0.6 mV and 0.63 uA, are thin.
Runs: ``signoff sim`` of one bench at one corner on copies, 25 December 2026, 06:55 to 07:10 UTC.

The hot bleed was then taken out again. With it the loop bench at typ and no load read a return
ratio of 108 dB at +178 degrees from 10 Hz to 100 Hz, where the circuit without it reads 131 dB at
-14 degrees, and its post refused the run, so phase_margin had no figure at typ. A hot bleed of
2 mm by 1 um (0.45 uA at typ) did the same. A transient of 4 ms at typ and 3.3 V with a 2 uA, 20 us
kick at no load settled back to 1.19883 V with and without it, so the closed loop is not seen to
run away; the reversal at DC says that with vsense held the rest of the circuit is unstable on its
own, which the schedule's slow loop through the pass gate, the replica and the dump (signoff/pending,
schedule_positive_loop) would explain, but that has not been shown. The undershoot at slow_hot and
fast_hot stays open (single runs of 25 December 2026, 07:45 to 08:00 UTC).

Self-test nodes beyond the rails at 3.6 V
-----------------------------------------

The stress runs of the selftest bench at fast_cold and fast_hot (``make stress``, 25 December
2026) show the latches' dp and dn 0.76 to 0.88 V above VIN at every rising edge of ck, for a
fraction of a nanosecond each. ck rises to 3.6 V in about 0.3 ns while both nodes sit precharged
at VIN, and lifts them before the tail pulls them down. The level-up shifters' n1 and n2 dip 0.18
to 0.45 V under ground when their 1.2 V input falls in about 0.1 ns. The regulator's own nets stay
within 15 mV of the rails. This breaks the condition under which the design review kept
rail-to-rail gates at 3.6 V, and puts 4.0 V on gates and 4.44 V across the latch's input pair. A
slower ck edge and slower level-up inputs are the first things to try. Not fixed yet.

The extracted core made CI too slow
-----------------------------------

The first whole run with the core extracted had not finished its spec check after 47 minutes and
was stopped. Its 160 dc runs (the mismatch samples at five corners) took about 76 s each beside
seven others. The extracted core carries
the layout's resistor units, dummies and single fingers as devices, and about a thousand wiring
capacitors. In a copy of one dc deck at typ, Sparse 1.3 spent 9 of 22 s factorising and KLU
1.6 s, and a 20 ns step limit over the whole 133 us was needed only through the 5 us supply ramp.
The dc bench now takes KLU and paces only its ramp (9.5 s alone, the same figures), and the step
bench takes KLU (88 s instead of 142 s at typ, the same figures). W11 then took 34.1 minutes on
8 cores and 197 CPU minutes, still over the 30 minutes, with the five selftest runs, about 16
minutes each, on its critical path.

The run's own folders show the order: the check starts the rows' benches in the order of the
limits file, so the five selftest runs began only 11.3 minutes in, after the 160 dc and 150 window
runs, and the startup runs took 19.4 CPU minutes beside them. The startup and vin_step benches now
take KLU as well (119 to 122 s instead of 201 to 372 s a startup run, the same figures), and the
core's configuration runs beside the regulator's instead of after it. W13 then took 29.0 minutes
on 8 cores and 168 CPU minutes, and W14, the same work on the next commit, 34.1 minutes and 200 CPU
minutes, its selftest runs taking 650 to 1,031 s each against 534 to 861 s in W13, so the time
still stands open.

Mb's headroom against the hot step
----------------------------------

gb sits at V_GS of Mb less V_SG of the follower MSF, and Mb's V_DS is about gb, so at the cold
corners, where both thresholds rise, Mb leaves saturation (45 mV under V_dsat at slow_cold). A
longer Mb (2 um by 2 um) and a weaker follower bias raise gb. At slow_cold the discharge_op bench
read g_mb R_b of 3.6 (as built), 6.0 (follower at Iu/2), 8.2 (Mb 2 by 2 um), 13.1 (both), 16.4
(Iu/2 and Mb 1 by 2 um) and 18.6 (Iu/4 and Mb 2 by 2 um) at no load, with Mb 4 to 44 mV inside
saturation where it was 45 mV outside, and 26.8 and 15.4 at typ and slow_hot. The gain at 20 mA
stayed at 5.4 to 9.0 at slow_cold and typ and fell to 0.8 to 1.1 at slow_hot. The step at
slow_hot paid for the higher gb: 101.9 mV under and 98.8 mV over with Mb 2 by 2 um alone, 128.1
and 118.8 with the follower at Iu/2 as well, 155.4 and 138.6 at Iu/4, against 79.4 and 73.0 as
built (single runs of ``signoff sim``, 25 December 2026, 07:15 to 07:30 UTC). The circuit keeps Mb
at 2 by 1 um and the follower at Iu; the four discharge_op rows stay open. A lower gb suits the
hot step and a higher one the cold headroom, so what is left is a gb that follows the thresholds
(a follower of the other type, or a level shift in Mb's gate drive), and a vbase whose conductance
does not grow with the scheduled current at 20 mA.

Quiescent current read before the schedule settled
---------------------------------------------------

The iq bench read the regulator alone 50 to 60 us after its supply ramp and gave 136.9 uA at typ.
The schedule node rx charges its 20 pF from the replica's few tens of nA, so rx, pr and the
discharge path's cx and kx still move 200 to 450 us after the ramp, and the supply current rises by
about 6 uA after that window; the bench's drift figure compared 40 to 50 us with 50 to 60 us and
could not see it. The self-test circuits drew another 8.2 uA with the test mode off, all of it in
the test load's reference core, which ran whenever nb was biased. The whole macro, reset and idle,
read 151.37 uA once settled (iq bench at typ, 21:50 UTC).

The bench now runs the whole ldo_bist idle after reset and reads from 1.2 to 1.4 ms. A copy of the
macro with a zero-volt source in each block's supply (schematic core, typ) gave 11.4 uA for the
bias, 38.4 for the amplifier, 33.7 for the gain stage, 45.6 for the discharge path, 15.8 through
the pass device, 0.1 for the assist and 8.2 for the test load. Two changes take 13.8 uA out:

- The test load's reference core runs only while test_en is high. A switch opens its tail, and
  pull-ups hold pg, quiet and full high, as they stand while idle.
- The amplifier's two cascode bias branches run at Iu/2 at their old current density, with twice
  the resistance, so pcas and ncas keep their levels (38.4 to 32.8 uA).

With the tail switched, the replica stacks that set the floors on x and q start from zero when
test_en rises. At 0.25 uA into their 1 pF, vk was still 0.2 V short of its level at slow_cold when
load_en rose 8 us later. They now run at 0.5 uA into twice the devices, at the same density, and
reach their levels within 0.1 mV by then at slow_cold, slow_hot and fast_cold. The bist_load bench
raises test 8 us before en. At typ, slow_cold and fast_hot, the corners run on both circuits, it
reads the same final current and 10 to 90 % times within 0.2 % and a peak slope 1.2 % higher
(single runs, 21:53 to 21:56 UTC). The macro reads 137.71 uA at typ with the core extracted
(21:58 UTC). The drawn core grows from 259,450 to 273,820 um2 with the longer bias
resistors.

The loop bench's bias node set was ignored
------------------------------------------

The loop bench set nb through the regulator's instance (xdut.nb), but nb is a port of ldo, so the
net is the bench's own nb and ngspice ignored that node set with a warning. Where Newton fails
the bench falls back to a transient from the node sets, which then started nb from nothing. With
the amplifier's cascode biases at Iu/2, the planted fault cea_small (the ea capacitor at 15 um)
left the loop at slow_cold and 1 mA with no operating point ('Transient op failed, timestep too
small'), so the phase_margin row gave no value there and the fault check failed although typ,
slow_hot and fast_cold read 36.4, 41.8 and 37.4 degrees (CI run on a clean clone of 4d1aa81,
22:28 to 23:10 UTC). With the node set on nb the faulted slow_cold run reads -36.3 degrees at no
load, and the good circuit reads 47.60 degrees at slow_cold as before (copies of both run
folders, 23:12 to 23:20 UTC).

The dc bench stopped in the 1 mA stretch
----------------------------------------

With the amplifier's cascode biases at Iu/2, the dc bench stopped with 'timestep too small'
(trouble with node vin) 49.1 to 51.9 us into its run, 2 to 5 us into the flat 1 mA stretch, in
sample 29 of the 30 extracted samples at fast_cold (CI run on 4d1aa81) and in 6 of 30 schematic
samples at fast_cold and 1 at slow_cold, against 1 of 30 schematic samples at fast_cold before the
change (single runs of 22:09 to 23:25 UTC). Every node was settled and the step had grown to the bench's 200 ns
limit. Splitting the changed resistors or taking the changed devices back to their old lengths in
a copy of one such deck moved the stop by nothing, and a 150 ns limit ran each of those eight
samples through, with values 0.02 to 0.03 % under those of the circuit before the change on the
same draws. The bench now limits the step to 150 ns, about 6 % more time a run and the same values
where both ran through.

The test load did not apply the specification's step
-----------------------------------------------------

The bist_load bench runs the regulator twice, under the test load as the self-test applies it
(divider on, the load's enable 8 us after test mode) and under the specification's 0 to 20 mA,
1 us step with test mode off, and prints the ratio of the two undershoots and of the two
overshoots (rows test_step_match_undershoot and _overshoot, 0.85 to 1.15). On the first test load
it read 0.458 and 0.477 at typ: 32.3 mV under the test load against 70.6 mV under the step (single
run, 26 December 2026, 02:03 UTC). Three causes:

- The output device was 503 times a one-finger diode fed with up to 45 uA. Its gate, about 3 pF,
  then charged from a reference current that grows at 40 nA/ns, so 45 ns after the load passed
  0.1 mA it carried 0.20 mA against the step's 1.0 mA, and the regulator's deepest point, 33 to
  45 ns into the edge, saw a far gentler edge. Its floor held the diode at 125 nA a finger, so the
  output stood at about 0.18 mA before the edge, and the pass device carried 280 uA there against
  the bleed's 11.6 uA.
- The divider drew 10 uA from the output, as much as the bleed, and its MIM capacitors put about
  12 pF on the output with the switch closed.
- The ramp's slope went as 1/(rppd^2 MIM) and spread 0.82 to 1.54 times over the corners.

Attempts, with the bench's ratios (undershoot, overshoot):

1. Output device at 10.1 times a 50-finger diode, the steering chain scaled to match (2.25 mA
   copy, Dw, M2 and its resistor 50 times larger), the floor at about 3 nA a finger; the divider at
   0.85 uA with about 1.3 pF on the output. The test load's current 45 ns after 0.1 mA became
   1.00 mA at typ. Ratios 0.866 and 0.669 at typ (single run, 03:00 UTC, with the regulators at
   their DC operating point), 0.69 and 0.57 at slow_hot, 0.95 and 0.61 at slow_cold, 1.05 and
   0.81 at fast_cold, 0.89 and 0.72 at fast_hot (single runs, 02:31 UTC). Two faults met on the
   way: with the copies at 5 uA a 2u/2u finger the 2.25 mA copy left saturation at slow_hot, where
   the final current fell to 18.2 mA (the copies now run at 2.5 uA a 2u/1u finger), and the copy's
   drain, standing at VIN while its switch was open, dumped its charge into the output device's
   gate when the switch closed, a 0.12 to 0.18 mA blip at the enable (the gate's reset device is now
   200 um wide). The slope still spread 13.6 to 27.2 mA/us, which sets the slow_hot ratios, and the
   onset and the end of the edge stay rounded over 10 to 20 ns where the output device runs in weak
   inversion: the specification's step ends its fall with the full slope, which gives its
   overshoot peak, while the test load's current tapers from 17 to 10 mA/us over its last 1 mA.
2. A diode of 100 fingers (5 times) with the chain doubled again gave no sharper onset at typ in an
   isolated run of the cell (ideal current source's onset against the output's, 02:55 UTC) and left
   the fall undone at slow_hot, so it was not kept.
3. The ramp's charge and discharge currents from a capacitor switched on the tester's clock: a
   0.42 pF capacitor switched at 10 MHz against vfilt, an integrating amplifier and a two-section
   filter on the copies' gate line (f Cs vfilt, 5 uA). On its own bench it settled within 2.1 to
   2.8 us of test rising and held the copies within -0.25 to +1.2 % of f Cs vfilt at the five
   corners, with a 2.1 to 2.9 % sigma from mismatch (runs outside the project, 26 December 2026).
   With it in the test load the self-test bench at typ stopped with 'timestep too small' at
   1.52658 ms, 1.3 us into the test load's release, and the bist_load bench, clocked at 10 MHz,
   ran past 20 minutes a corner (single runs, 04:38 to 04:57 UTC), against 6 to 8 minutes without
   the clock. It was taken out again; the test load keeps the RC slope, and test_load_slope stays
   open. The stop was not the clocked block's alone: without it the self-test bench at fast_cold
   stopped the same way at 1.52634 ms, 1.3 us into the release, in W19 (.ci/run on a clean clone
   of 39b496e), so the redesigned test load's turn-off is the likelier cause, not yet found.

The divider first drew 0.85 uA. With the latches' 0.4 pF of input on div, capacitors sized for a
flat ratio leave div high after the switch closes, and behind 0.25 MOhm it was still 3.8 mV high
at slow_cold after the 80 settle cycles (a copy of the window bench with the divider switched on
at its start, 05:00 UTC); at 1.7 uA it is 0.3 mV. The committed circuit (attempt 1 with that
divider) reads an undershoot ratio of 0.855 at typ, 0.678 at slow_hot, 0.946 at slow_cold, 1.047
at fast_cold and 0.877 at fast_hot, and an overshoot ratio of 0.669, 0.568, 0.610, 0.808 and
0.723, with 1.0 to 3.7 uA of preload before the edge (single bist_load runs, 26 December 2026,
05:05 to 05:12 UTC). The divider moves the window bench's edges at typ from -0.5 to -1.5 and
-2.5 mV (05:05 UTC): div carries about 6 pF against a tap's 16 pF, so the two latches' kickback
moves it further than a tap.

Benches started from a regulator that had not settled
------------------------------------------------------

The regulator's slowest schedule node, rx in the gain stage with its 20 pF, charges from the
replica's tens of nA and comes within 0.1 mV of its level 175 to 850 us after power-up. The
selftest bench started the test 47 us after its VIN ramp, and the bist_load bench's first version
started from ngspice's transient operating point (its Newton iterations fail on the test load's
off-state nodes), which leaves rx short of its level: under the specification's step the
regulator fell 87.5 mV at slow_cold in that bench against 73.9 mV from the DC operating point in
the step bench (single runs, 26 December 2026, 02:31 and 02:33 UTC). With the self-test bench's
start the old test load read 128.3 mV under it at slow_cold and counted 4; from a settled start it
reads 47.9 mV and counts 0 (single runs of a copy of the bench on the old test load, 26 December
2026). A DC operating point with every node's 1e10 Ohm shunt to ground converged for the whole
self-test at full VIN until the switched-capacitor block of attempt 3 above was added, and for the bist_load bench at four corners of
five. Both benches now run an idle stretch first (1.5 ms in the self-test bench, the tester's wait;
1 ms in the bist_load bench) with ngspice's step limit lifted (``set nostepsizelimit``), and take
their fine steps again from a resume before the first event. They print the drift of rx (and in
the self-test bench of the output, pr, cx and kx) before test mode.

The dip bench stopped catching its dip
--------------------------------------

On the divider of 1.7 uA the selftest_dip bench read pass 1 at typ in W19 (.ci/run on a clean clone
of 39b496e): the self-test missed the planted 100 mV dip that it caught on the 10 uA divider (W17).
That bench runs the sequencer with 4 settle cycles (0.4 us) instead of 80, while the new divider,
with the latches in place, is still 57 mV high 110 ns after its switch closes and needs most of the
80 cycles to come within 0.3 mV (copies of the window bench, 26 December 2026, 05:00 UTC). With the
sequencer's 80 settle cycles, as in the product, the bench counts the dip (count 1, pass 0; a
``signoff sim`` run of 26 December 2026, 12:24 to 12:49 UTC), so the bench now runs a build of the
sequencer with 80 settle cycles and 16 load and idle cycles. A divider switched at the top instead,
drawn so that div would step straight to 0.75 vout when the switch closes (not measured), still
missed the dip with 4 settle cycles (count 0, pass 1; 12:23 to 12:38 UTC) and moved the window bench's edges by +2 mV at
fast_hot and slow_cold, so it was not kept; why it missed was not looked into.

The latches' kickback piled up on the divider with the clock running
--------------------------------------------------------------------

The window bench gives the latches one clock edge from the operating point. In the self-test the
tester's clock runs, and each latch draws charge from its inputs while it evaluates and gives it
back in reset. On the 1.7 uA divider (about 0.13 MOhm and 7 pF on div, 0.9 us) div cannot follow
that within a period, so its level before each edge stands off its average. The window_clocked
bench (the window blocks as in ldo_bist, the clock and test_en through sg13g2_buf_2 cells and the
level-ups, 80 settle cycles, then the output swept through each edge at 0.8 mV a period) read
-6.42 and -6.42 mV at fast_hot, nominal, against -1.5 and -3.5 mV on the window bench (single
``signoff sim`` runs, 26 December 2026, 10:04 and 10:01 UTC). In a copy of it with 0 V sources in
the inputs, each latch input on div drew 20.5 fC net per evaluation (74 fC into the input device,
54 fC back from its dummy) and gave it back in reset, and div stood 3.1 mV above its average over
the cycle 2 ns before each edge.

Attempts, each on copies of both benches at fast_hot, nominal:

1. Larger dummies (5 by 6 um to 6 and 7 by 6 um), to balance the charge of each phase: div's
   level before the edge came within 0.5 mV, but the dummy's early charge moved the decision
   itself, so the single-edge bench read -4.5 and -5.5 mV and -6.5 and -7.5 mV, and the clocked
   one -6.4 and -7.2 mV and -5.6 and -7.2 mV. Not kept.
2. A second dummy on each input fed through 200 kOhm of rhigh, to give back the rest of the charge
   after the decision: clocked -4.8 and -6.4 mV (2 by 6 um) and -2.4 and -4.0 mV (3 by 6 um), but
   the single-edge bench read -5.5 and -6.5 to -7.5 mV, because a decision near balance takes 7 ns
   and the slow dummy has given back part of its charge by then. Not kept.
3. A short evaluation: ck is high from clk's rising edge until an RC-delayed copy of clk turns it
   off, so the charge's average over the period falls with ck's high time. With rhigh and a MIM
   the high time spread from 10.6 ns at fast_hot to 33.7 ns at slow_cold (rhigh's temperature
   coefficient); with rppd (0.5 by 140 um) and a 16 by 16 um MIM it is 15.7 ns at fast_cold to
   32.9 ns at slow_hot, about twice a decision's clock-to-output delay. Clocked, nominal: -3.2 and
   -3.2 mV at typ, -2.4 and -2.4 mV at slow_cold, -3.2 and -3.2 mV at slow_hot, -3.2 and -4.0 mV
   at fast_cold and fast_hot; the single-edge bench read as before at all five corners (single
   runs of copies, 10:26 to 10:31 UTC). With 10 mismatch samples at fast_hot, 3 sigma -10.34 and
   -11.54 mV (``signoff sim``, 10:32 to 10:39 UTC). But the selftest bench at typ then stopped
   with 'timestep too small' 21 ns after a rising clock edge, where ck falls (1.52757 ms; ``signoff
   sim``, 10:31 UTC), and did so again in copies with every node shunted by 1e10 Ohm (1.50397 ms),
   with the NAND3's stack reordered (1.52977 ms) and without KLU (1.50817 ms), each at the same
   point of a cycle. No node of the latch or the test load moved out of line in the steps before
   it (copies that saved them, 10:48 and 11:00 UTC). Not kept.
4. The short evaluation of attempt 3, and no precharge on dp and dn. In those runs ck's rising edge
   lifted dp and dn to 4.08 V on a VIN of 3.3 V through the precharge devices' gates, with their
   junctions to the well forward biased (a copy of the clocked bench at typ); without those two
   devices dp and dn charge through the regenerative NMOS to a threshold under VIN, and the
   dummies went from 5 by 6 um to 3.5 by 6 um for the changed kickback. A copy of the selftest
   bench at typ ran through (count 0, pass 1, 59.3 mV under the test load; ``signoff sim``, 12:01
   to 12:20 UTC), and window_clocked read 3 sigma -9.19 and -10.88 mV at fast_hot (10 samples).
   In W20 (.ci/run on a clean clone of c95bf86, from 12:22 UTC) window_clocked met both rows at
   typ (3 sigma -8.42 and -9.89 mV; the rows had no corners list and ran at typ alone), but the
   selftest bench stopped with 'timestep too small' at slow_cold (1.50217 ms) and fast_cold (1.50016 ms, before test mode, while the
   disabled latches' delay inverters switch), so it was taken out and the latch is as it was
   before these attempts. What stops the simulator was not found.
5. The ladder taps' capacitance matched to the divider's again. The taps were sized at half the
   divider's capacitance when div carried about 33 pF (each tap serves one latch, div two), and
   kept their 16 pF when the divider's fell to about 7 pF. With the MIM units on each tap cut from
   74 by 74 um to 25 by 25 um (about 2 pF a tap with the latch's input and the ladder's own
   capacitance), the first edge's kickback and the running clock's pile-up move both inputs of a
   latch alike. On the latch as it was: clocked, nominal, -0.0 and +1.6 mV at fast_hot, -0.8 and
   +0.8 mV at typ, -0.8 and -0.8 mV at slow_hot and slow_cold, -0.8 and -0.0 mV at fast_cold; the
   single-edge bench within -0.5 and +1.5 mV at the five corners (single runs of copies, 12:55 to
   13:09 UTC; 2 by 30 by 30 um read -2.4 and -1.6 mV clocked at fast_hot, 2 by 35 by 35 um -4.0
   and -3.2 mV). Kept. Before it, on the same latch, window_clocked at fast_hot with 10 samples
   read 3 sigma -15.34 and -14.24 mV (``signoff sim``, 12:52 to 13:09 UTC). In W21 (.ci/run on a
   clean clone of fa6d319, from 13:28 UTC) window_clocked read 3 sigma -8.77 and 6.81 mV at typ,
   the only corner its rows named then; the window rows read 9.37 mV at slow_hot and 5.72 mV at
   fast_hot at worst, and the self-test at fast_hot counted 1 (72.0 mV under), where in W19, with
   the edges about 3.5 mV low, it counted 0.

A run of the clocked bench takes 130 to 150 s of one core: about 300 to 450 time points a cycle at
the latches' edges over 170 cycles; a looser maximum step does not change that.

The clocked window bench read an edge from a run that had stopped
-----------------------------------------------------------------

The first .ci/run with the window_clocked rows at all five corners (on 1a57792 and its
documentation commit) ended in SIGNOFF FAIL, with the spec check failed; only its last lines were
kept, so the failing row is inferred from the runs that followed. Run again alone (``signoff sim``,
26 December 2026, 15:43 to 15:57 UTC), mismatch sample 2 at fast_cold stopped with 'timestep too
small' at 13.70 us, on a falling clock edge 0.7 us into the low sweep, and the bench still printed
its figures: the search found no out-of-window decision in the truncated sweep and gave -16 mV,
the end of the span, so the low edge read 3 sigma -17.98 mV. slow_cold and fast_hot met both rows
in the same runs (-9.28 mV worst, at fast_hot).

The bench now quits without a figure when the transient ends before 17 us, so a stopped run fails
its row. The window bench, whose trials read the latch's last state in the same way, quits as
well when a trial ends before its 50 ns. In copies of that sample, rshunt of 1e12 or 1e15 Ohm,
gmin of 1e-10, trap integration, a step of 1 or 5 ns, or 1 TOhm on a few nodes of the latches each let the run through (-1.6 mV on the
low edge), while itl4 of 30 or 100 did not; the failing step is the same with any set of saved
nodes. What stops the simulator there was not found. The deck takes rshunt=1e12 (3.6 pA at VIN),
and with it the rows met at every corner: 3 sigma -10.00 and -8.43 mV at slow_cold at worst
(``signoff sim`` of all five corners, 10 samples each, 16:19 to 16:47 UTC).

The self-test at fast_cold stopped in the test load's release
--------------------------------------------------------------

The selftest bench at fast_cold stopped with 'timestep too small' at 1.52634 ms, 1.14 us after
load_en falls, in W19 and W21 and in every copy since. A copy that saved every node (26 December
2026, 16:24 to 16:34 UTC) shows where: as x falls, the test load's quiet detector rises towards the
NAND that ends the release, and between two clock edges the steps had grown from 0.7 to 9.3 ns
while quiet rose from 0.02 to 0.06 V and then by 0.25 V in the last step. No step after it
converged. quiet carries a few fF, far under the bench's chgtol of 1 pC, so its truncation error
does not hold the step back.

Copies at fast_cold with rshunt of 1e12 Ohm, gmin of 1e-10 or itl4 of 100 stopped at the same
time. Trapezoidal integration ran through at fast_cold (count 0, pass 1, 57.6 mV under the test
load) but stopped at typ at 1.52662 ms, at the same point of the release. ngspice's default
chgtol ran through the whole run (count 0, pass 1, 58.2 mV), in 2.5 times the time of the others.
The bench keeps chgtol and puts a breakpoint every 1 ns for the 3 us after load_en falls, from a
pacing source tied to nothing else. With it every corner runs through the release (``signoff
sim`` of the five corners, 17:05 to 17:21 UTC), and typ, slow_hot, slow_cold and fast_hot read as
in W21. At fast_cold the run then reached its end, but the Icarus shim printed "Error: time
reversal (0.001542250372->0.001542250351)" where done rises: ngspice took a step back by 21 ps
after the sequencer had run to the later time, which the shim cannot undo, and signoff takes no
value from a run with that line. A second pacing source over the last 0.6 us let it through, as
did a d_cosim delay of 1 ns instead of 100 ps (copies, 17:22 to 17:41 UTC); the pacing was kept,
since it leaves the sequencer's timing alone. With both sources the five corners run to their end
with no error line (``signoff sim``, 17:45 to 18:05 UTC): count 0 at typ, slow_hot, slow_cold and
fast_cold (58.8, 65.9, 68.4 and 56.9 mV under the test load) and count 1 at fast_hot (72.0 mV).
