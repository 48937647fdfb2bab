Design review
=============

The plan was reviewed before any design work. The table keeps each finding's failing case, its severity, the fix that was built (or why none
was), the bench or run that covers it and what that run showed. Figures name the run that made
them: W2 is the whole run of 24 December 2026 that the README's table gives. Where a finding has
not been run yet, the table says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 22 16 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - what the run showed
   * - DR1
     - A PMOS Mb can't stay saturated, because Mf's body effect lifts V_GS(Mf) above V_SG(Mb), so
       the local gain g_mb R_b collapses.
     - blocks the technique
     - NMOS Mb as in the paper, its gate driven from gb through a PMOS source follower in its own
       well, so gb sits a few hundred mV up.
     - ``discharge_op`` bench (V_DS - V_dsat of Mb, gb, gf, g_mb R_b at no load and 20 mA)
     - W2 at all five corners: g_mb R_b at no load and 20 mA is 179 and 181 at typ, 121 and 115 at slow_cold, 182 and 184 at fast_cold, 156 and 157 at fast_hot, but 0.85 and 0.52 at slow_hot, where gf sits only 0.17 V under VIN and Ib's PMOS leaves saturation; the row discharge_local_gain is open there. Mb's V_DS - V_dsat is 0.71 V or more everywhere; gb is 0.38 to 0.64 V, and 0.81 V at fast_hot, above the planned 0.25 to 0.5 V.
   * - DR2
     - A five-transistor amplifier holds ea at V_GS(Mc1) while its mirror diode sits near VIN, so
       its systematic offset and line error scale with VIN.
     - blocks dc_output at 3.6 V
     - Folded amplifier whose NMOS mirror diode replicates Mc1 and its 40 kOhm degeneration.
     - ``dc`` bench, V(ea) - V(dm) beside the error at 1.65 and 3.6 V
     - W2: V(ea) - V(dm) at no load is -71 to +168 mV over the five corners at 1.65 and 3.6 V (168 mV at fast_hot, 1.65 V), and the output error is -0.16 to +1.27 %; dc_output is met.
   * - DR3
     - The window budget left out the regulator's DC error.
     - costs sort yield
     - The selftest bench prints the deviation and the DC error in test mode beside the count.
     - ``selftest`` bench
     - W2: under the test load the output fell 246 mV and rose 276 mV at typ (215 to 360 mV under, 271 to 372 mV over at slow_hot, slow_cold and fast_hot), with the output 6.8 mV low at typ and -15.3 to +8.6 mV off 1.2 V elsewhere just before load_en; counts 51, 58, 64 and 38, pass 0. fast_cold did not finish within 60 minutes. With the sequence started after the output has settled (failure notes, Where the self-test bench's time goes), a single typ run reads 1.1 mV low just before load_en, 248 mV under and 276 mV over, count 51, and a test-mode shift of 0.20 mV. Mismatch samples of the self-test have not run.
   * - DR4
     - An RC-shaped test load has a peak slope of 2.2 I over its 10 to 90 % time, and its reference
       drew from vref behind 10 kOhm.
     - blocks selftest at fast corners
     - Linear ramp from a MIM charged by a copy of a vref/rppd current taken from VIN.
     - ``bist_load`` bench (current, 10 to 90 % time, peak di/dt, vref dip)
     - W2 at all five corners: 20.2 to 25.4 mA, 10 to 90 % rise in 739 to 1131 ns, peak slope 16.5 to 30.8 mA/us (0.82 to 1.54 times 20 mA/us; slow_hot is just under the planned 0.85), vref moved by 0.021 mV at most. The row bist_load_current is met.
   * - DR5
     - StrongARM kickback through a high-impedance divider shifts both window edges by 20 to
       27 mV, and the unit matching of rhigh needs area.
     - blocks the window rows
     - A divider of identical rhigh units with MIM capacitors across its sections in the same
       ratio (see R2 below), each ladder tap at half the divider's capacitance, identical ladder
       units.
     - ``window`` bench, divider and tap voltages at the decision instant
     - W2, nominal at typ: divider 0.9444 V, high tap 0.9447 V and low tap 0.8548 V at the decision instant, 0.08 mV of kickback left (0.63 mV peak). With 30 mismatch samples at each corner the edges lie within -8.6 and +7.3 mV (high) and -7.8 and +6.5 mV (low), 3 sigma about the mean; both window rows are met.
   * - DR6
     - Only the bleed pulls VOUT down, at 0.07 mV/us, so an overshoot takes hundreds of us to
       return.
     - blocks step_recovery
     - ldo_assist, a pull-down behind a 200-unit mirror that bounds it at 1 mA. The first cut
       conducted while a 1/13 replica of the pass device said the pass device was off. It now
       takes the amplifier's second output, which is zero at the loop's own level, and pulls in
       proportion to the excess beyond a threshold of Iu/16.
     - ``step`` bench, VOUT 10 us after the release and the recovery figure; ``assist`` bench
     - W2: VOUT 10 us after the release is 1.1895 V at typ, 1.1848 V at slow_cold, 1.2375 V at slow_hot, 1.1964 V at fast_cold and 1.1791 V at fast_hot. After the release the output overshoots 330 to 446 mV and then, while the assist pulls, falls 374 mV below its level before the release at typ, 500 and 503 mV at slow_cold and fast_cold and 109 mV at fast_hot (none at slow_hot): those dips are the worst undershoots of the step rows. The second rise, 12 us after the release, undershoots 298 to 429 mV, within 5 mV of the first. Recovery is 10.2 us at typ and 8.3 us at fast_cold, and the other corners do not come back within 12 mV before the record ends; step_recovery is a stretch row and stays open. With the assist referred to the amplifier (step bench at typ, 24 December 2026, 15:55 UTC) the assist peaks at 478 uA and lets go about 5 mV above the level, the output falls 104 mV below its level after the release (from the bleed, with the pass device still off), and recovery is 6.3 us. The other corners have not been run yet.
   * - DR7
     - The paper's pole and zero expressions drop C_GS and C_L, and no Cc1 holds 45 degrees at both
       0 and 20 mA.
     - blocks phase_margin
     - Degenerated Mc1 with Kc = 1, a degenerated amplifier pair and a 24 pF Cc2 for the outer loop,
       Cc1 at 3.6 pF, sized with the loop bench; the Python loop model is ``ldopy/loopmodel.py``.
     - ``loop`` bench; ``python3 -m ldopy.loopmodel``
     - Loop bench runs (``signoff sim signoff/ldo.toml loop --samples 0``) before the bench's operating point was settled with optran, beside ``python3 -m ldopy.loopmodel --bench`` on the same runs. Phase margin, model against bench, at 0 / 0.1 / 1 / 5 / 20 mA: typ 48.4/84.2/57.7/47.0/45.2 against 46.7/85.1/57.9/47.0/45.7; slow_hot 50.9/81.1/57.0/48.9/91.6 against 50.3/81.8/57.6/49.0/92.8; fast_cold 50.6/86.3/64.0/51.4/48.3 against 51.6/87.0/63.9/51.1/48.6. In W2 the bench's worst margin is 43.8 degrees at slow_cold (phase_margin open there) and 45.7 to 50.0 elsewhere. On the redesigned core at typ (loop bench 24 December 2026, 16:36 UTC, model 16:59 UTC) the model reads 48.9/44.8/58.8/59.2/49.3 against 45.1/46.6/58.8/59.8/48.2. The other corners have not been run with it.
   * - DR8
     - A 30 mV undershoot from no load needs about 40 uA into the pass gate within 16 ns, which the
       main path cannot give.
     - risks the selftest rows
     - Open. A 3.6 pF Cc1 carries only about 25 uA at the dip, and the quiescent headroom was not
       spent on the fast path; see the failure notes.
     - ``step`` bench (pass current 20 ns into the edge, peak Mf and gate currents)
     - W2 at all five corners: 20 ns into the rising edge the pass current has risen by only 4.4 to 12.6 uA against the load's 0.4 mA, Mf's current peaks 19.5 to 29.8 uA above its bias within 200 ns, the gain stage adds 2.6 to 5.0 uA of sink, and the gate has moved 19 to 21 mV. Undershoot is 374 to 503 mV. Still open; three attempts are in the failure notes.
   * - DR9
     - Rail-to-rail gates at VIN = 3.6 V exceed the process's 3.3 V V_GS rating.
     - reliability, not checked by signoff
     - Kept, as the kit's I/O cells do. No node goes beyond the rails.
     - stress script over the fast-corner selftest and startup runs
     - ``make stress`` of 25 December 2026 (Device stress): of 343 MOS, 99 pass 3.3 V in abs(V_GS) and 144 in abs(V_GD), up to 4.04 V, and none lies between 3.0 and 3.3 V. The regulator's nets stay within 15 mV of the rails, but the latches' dp and dn rise 0.88 V above VIN at each clock edge and the level-up shifters' inner nodes dip 0.45 V under ground, so the condition of the fix does not hold for the self-test circuits (open item). The self-test at fast_cold is covered only to 66.54 us, where the bench stops.
   * - DR10
     - A Kc fault can't fail model agreement, and a schematic-only Cc1 fault never reaches the step
       rows once the core is extracted.
     - the fault plan would not work
     - Faults aimed at short benches. Cc1 returned to ground is a patch of the schematic, from which
       the layout script draws the core again (build ``make layout``); the missing Via4 under Cc1
       is a patch of the layout script, for LVS.
     - the faults check of signoff
     - W13: all three planted faults are caught: the missing via by LVS of ldo_core, Cc1 to ground
       by step_overshoot (166.1 mV at slow_hot), and the ea capacitor typed at 15 um for 48 um by
       phase_margin (-36.4 degrees at slow_cold). Rf shorted moved no row by more than 0.2 degree
       or 0.1 mV; it stays a listed miss, and the ea-capacitor slip takes its place (open items).
   * - DR11
     - The ladder taps settle with a time constant near 40 us after power-up.
     - costs test time
     - The datasheet will give the wait before start.
     - startup bench, taps' settling time
     - W21: after a 10 us ramp of the reference the taps stay within 0.5 mV of their final values
       from 75 us (fast_hot) to 220 us (slow_cold), 139 us at typ, with about 2 pF of MIM on each
       tap (W2, with 16 pF: 547 to 1398 us). The benches wait 1.5 ms, which the regulator's
       schedule nodes need.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - status
     - fix or reason
     - covered by
   * - R1
     - Latch samples 100 ns apart can miss a dip of a few tens of ns, and load_en launched by the
       same clock fixes the sample phase, so a short deep dip passes.
     - partly fixed
     - load_en is launched on the falling clock edge, so the first sample falls half a period after
       the load starts. The bench case is built: selftest_dip holds the output with a source that
       dips 100 mV 32 ns after load_en rises and is back inside 60 mV at 60 ns; in W2 the count is
       1 and the pass bit 0 (row selftest_catches_dip, met). Stepping the clock's low time between
       repeated runs is not built yet.
     - ``selftest_dip`` bench; open items
   * - R2
     - A 2 kOhm divider draws about 112 uA in test mode, which preloads the pass device and removes
       the hardest part of the no-load step.
     - fixed
     - The divider draws about 10 uA, and MIM capacitors across its sections in the same 1:3 ratio
       keep its bandwidth and absorb the latch kickback.
     - ``window`` bench; the selftest bench's test-mode shift, now taken after the start-up has
       settled: 0.20 mV at typ (failure notes, Where the self-test bench's time goes)
   * - R3
     - The assist was said to be unneeded because the bleed discharges 100 pF at 100 mV/us, and to
       pull the output far too low after a 20 to 0 mA step.
     - fixed at typ
     - The review's arithmetic is right: 10 uA into 100 pF is 100 mV/us, and the assist's 1 mA
       gives 10 mV/ns. A copy of the step bench's deck at typ that saved the pass and assist currents
       shows both (24 December 2026): once the assist lets go, with the pass device still off, the
       output falls about 95 mV in 1 us on the bleed alone. The hazard was real
       too: in W2 the output fell 109 to 503 mV below its level while the assist pulled (DR6). The
       assist now lets go as the output comes back, and it shortens the return from the overshoot
       that the bleed alone would take a few us for. The other corners have not been run yet.
     - ``step`` bench, deviation in both directions after each edge; ``assist`` bench; open items
   * - R4
     - A dead test load, latch clock or latch output gives count 0 and a pass.
     - open
     - A check that forces the divider node above and then below the window before the step, and
       requires each latch to assert, is not built yet. The datasheet will ask the tester to
       check that the VIN current rises by about 20 mA while load_en is high.
     - open items

Review of the first whole circuit
---------------------------------

Figures marked W6 come from the final CI run of the circuit with the scheduled fast paths (README);
the others from single ``signoff sim`` runs on 24 December 2026, as the row says.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - status
     - fix built
     - covering run and what it showed
   * - RV1
     - 340 mV under and 380 mV over at typ; the 4 mm by 0.5 um gate is too slow for any drive.
     - met at typ, open at the corners
     - 2 mm by 0.4 um pass device. A 1/500 replica with its drain held at vout by a cascode reads the
       load. A second input pair gives the proportional drive, with a tail that falls with the
       replica current. Cc1's current divides at gb between Mf and a dump device whose current
       follows the replica, so the gate's share falls and gb's conductance rises with the load. The
       dump takes its current from vout, so it stays matched to its sink at every supply.
     - ``step`` at typ: 67.1 mV under, 48.3 mV over; ``loop`` at typ: 48.2, 54.6, 54.5, 74.5 and
       71.6 degrees at 0, 0.1, 1, 5 and 20 mA; ``selftest`` at typ: count 0, pass 1, 32.8 mV under
       the test load (single runs of 22:00 to 22:25 UTC). The other corners read 52.9 to 98.7 mV
       under (the same runs).
   * - RV2
     - The gate-sensing assist pulled the output 374 mV under after a release at typ, 503 mV at
       fast_cold.
     - fixed at typ
     - The assist is referred to the amplifier's second output with a threshold of Iu/16 and lets go
       as the output comes back.
     - ``step``: the undershoot after the release is 11 to 33 mV, inside that of the rising edge at every
       corner (W6).
   * - RV3
     - One selftest run took 24 to over 60 minutes, the whole run 64 minutes on 8 cores.
     - partly fixed
     - KLU, a clock that starts once the output has settled, and chgtol of 1 pC in the selftest
       bench, which loosens only nodes under 1 pC. The run is still over its 300 s.
     - ``selftest`` at typ: 224,000 time points with the project's tolerances, 55,000 with chgtol
       1 pC, with the same count and deviations (see the failure note on the bench's time).
   * - RV4
     - dc_output_mismatch read 15.8 % at 3 sigma, from the 240 kOhm between the split tails.
     - fixed at four corners, open at slow_cold
     - The amplifier has one undegenerated tail and the fast paths set the loop's speed.
     - ``dc`` with 30 samples in W6: within 1.4 % at 3 sigma at typ, slow_hot, fast_cold and
       fast_hot, -7.9 % at slow_cold, where one sample reads -13.2 % at 20 mA with the amplifier
       at the end of its range.
   * - RV5
     - g_mb R_b of 0.85 at slow_hot, Ib's PMOS out of saturation.
     - open
     - Mb now drives vbase, the common source of the diodes that set Mf's and the dump's gates, so
       there is no Ib. gb sits near 0.24 V and Mb at the edge of saturation.
     - ``discharge_op`` at typ: g_mb R_b 6.4 at no load and 4.3 at 20 mA, Mb's V_DS 14 mV under
       V_dsat (16:40 UTC); the rows discharge_local_gain and discharge_mb_saturated are open.
   * - RV6
     - The loop bench's operating point converged only through the transient fallback at the cold
       corners.
     - not run yet
     - None. The bench still carries the fallback of 60 us.
     - W6 notes that the loop, step and bist_load benches reached an operating point only through
       the fallback; which corners and loads is not read yet.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - status
     - fix built
     - covering run and what it showed
   * - AR1
     - Scheduling a DC current into the gate leaves the gate without its balance at 20 mA.
     - fixed on nominal devices, open with mismatch at slow_cold
     - No scheduled DC reaches the gate. The fast pair's halves reach the gate with opposite signs,
       Mf keeps Is because the dump's sink is matched to the dump, and Mf's Is is returned by its
       own replica. The dump's drain is on vout, so its V_DS is about 0.95 V at every supply and
       it ran within 0.5 uA of its sink at 200 uA at typ (see the failure notes on the dump's V_DS
       and on the dip under the test load).
     - ``dc`` in W6: -0.18 to -0.09 % at 1.65 and 3.6 V at every corner (had been -2.45 % at
       fast_cold and a collapse at slow_cold, both at 3.6 V). With 30 mismatch samples the 3 sigma
       error is within 1.4 % at four corners and -7.9 % at slow_cold.
   * - AR2
     - A replica whose drain sits at a bias node over-reads in triode, and the schedule can leave the
       gate without its pull-up at start-up.
     - partly fixed
     - The replica's drain is held at vout by a cascode whose gate sits one V_SG under vout. The
       schedule never reaches the DC pull-up (Mc3 and the returns), so an over-reading replica only
       weakens the fast paths. The project row vin_step covers the step out of dropout.
     - ``startup`` at all five corners: within 0.16 % (22:05 UTC). ``vin_step``: the output settles
       within 0.18 % at every corner but peaks at 1.36 to 2.10 V (22:12 UTC, open).
   * - AR3
     - Scheduling a path by its bias current moves its poles with its gain.
     - fixed for the discharge path
     - Mf keeps its bias at every load and the dump adds conductance at gb, so the capture pole rises
       with the load. The fast pair's tail does follow the load, because its drains have no
       headroom for a steering pair at 1.65 V; its mirrors' poles stay above 50 MHz at its floor.
       The local loop of Mf and Mb, broken at Mb's gate in the extracted core, keeps 81 degrees or
       more at no load and 80 or more at 20 mA.
     - ``loop`` at typ, margins above; ``local_loop`` in W13: 81.1 to 98.3 degrees at no load and
       80.2 to 134.0 at 20 mA over the five corners, the worst at fast_hot.
   * - AR4
     - One schedule for both paths keeps too little margin; the test load's slope spreads 0.82 to
       1.54 times.
     - partly fixed
     - Separate schedules: the fast pair halves near 10 mA and the dump makes the share fall from
       about 0.1 mA; the test load's slope is not changed yet.
     - ``loop`` at typ, margins above; ``bist_load`` in W6 (10 to 90 % time and peak slope per corner in its log).
   * - AR5
     - An assist referred to vref stops outside the recovery band or pulls while regulating.
     - fixed at typ
     - The assist takes the amplifier's second output, so it shares the amplifier's offset.
     - ``iq`` and ``dc`` print the assist's current. It drew 0.73 mA at slow_cold and 3.6 V while
       the output collapsed under load, before the dump's drain moved to vout (see AR1); with
       mismatch at fast_cold one sample draws 0.61 uA at 20 mA (W6).

Review of the whole macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 30 26

   * - id
     - failing case
     - status
     - fix built
     - covering run and what it showed
   * - MR1
     - Settled and idle, the macro drew 151.4 uA at typ.
     - fixed
     - Test load's reference core off outside test mode; amplifier's cascode biases at Iu/2.
     - ``iq`` on the whole macro: 137.7 uA (W17).
   * - MR2
     - At ss, 3.6 V, -40 C the clock level-up stops switching above 1.14 V, so dips under the window
       go uncounted.
     - open
     - None yet.
     - No bench runs it; ``window`` holds the level-up's supply at 1.2 V.
   * - MR3
     - The test load's edge was gentler than the specified step: 0.46 of its undershoot.
     - partly fixed
     - Output device at ten times its diode; 1.7 uA divider.
     - ``bist_load``: undershoot ratio 0.68 to 1.05, overshoot 0.57 to 0.81.
   * - MR4
     - With the tester's clock running, the latches' kickback piles up on the 1.7 uA divider: both
       edges 5 to 8 mV low.
     - fixed
     - Each ladder tap carries half of div's capacitance again (2 pF of MIM, was 16 pF).
     - ``window_clocked``, 3 sigma of 10 samples: -8.8 and 6.8 mV at typ (W21).

Departures from the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - block
     - the architecture
     - the first cut, and why
   * - ldo_pass
     - 2 mm at L = 0.4 um
     - As planned (2000 um, 80 fingers). The dropout bench reads 265 mV at slow_hot with the gate
       at about 0.25 V rather than 0.05 V.
   * - ldo_gain
     - Mc3 = Kc x Mc2 sources the gate current that balances I2 and Is; the replica schedules the
       fast paths
     - Kc = 4 with 30 kOhm under Mc1, and Mc3 carries only I2, because Mf's Is is returned by its
       own replica in ldo_discharge. The main path's proportional drive comes from a second input
       pair in ldo_gain, not from the amplifier, because the amplifier's output is its slow,
       unscheduled path; the pair's tail follows the replica. Cc2 is 0.6 pF with Rf of 5 kOhm into ea,
       and 3.5 pF on ea sets the amplifier's dominant pole. The schedule's replica node carries
       20 pF, so the fast paths keep their strength through a 1 us load edge.
   * - ldo_discharge
     - Cc1 near 20 pF; Mb with load Ib drives Mf's gate gf
     - Cc1 is 10 pF. Mb drives vbase, the common source of two diodes that set the gates of Mf and
       of a dump device on gb; the dump takes 108 times the replica current from vout, up to about
       0.5 mA, and a matched sink takes it out again. A replica of Mf returns Is to the gate, and a
       diode from ca to the gate turns Mf off in dropout. The port list gains pr, the replica
       current, and vout for the dump's drain.
   * - ldo_ea
     - folded pair at 2 x 10 uA
     - One tail of 2 Iu without degeneration, folding sources of 2.5 Iu a side so that a fold never
       empties, and cascoded mirror outputs whose two bias branches run at Iu/2 (about 33 uA from
       VIN in all). A third of the reference side's fold reaches ea and two thirds form the second
       output (excess) for ldo_assist, so the amplifier's transconductance is gm/3 of its pair.
   * - ldo_assist
     - a pull-down bounded near 1 mA, referred to the loop's own amplifier with a 6 to 8 mV threshold
     - The threshold is Iu/16 of excess current, 7.1 mV at typ, 6.4 and 5.7 mV at slow_cold and
       fast_cold and 10.5 and 9.4 mV at slow_hot and fast_hot, because the pair's gm/ID falls with
       temperature. The pull-down is proportional above it, 260 to 480 uA at 200 mV above the level
       (``assist`` bench, 24 December 2026, 15:46 UTC).
   * - bist_divider
     - about 2 kOhm Thevenin resistance, about 112 uA
     - 0.68 MOhm of twelve identical rhigh units, about 1.7 uA at typ, so the self-test's preload
       stays small against the 10 uA bleed (1.0 to 3.7 uA with the test load's standing current,
       ``bist_load`` bench, 26 December 2026, 05:05 to 05:12 UTC); three MIM units
       across the top and a smaller one across the bottom that, with the latches' 0.4 pF of input,
       balance the sections, so about 1.3 pF reaches vout with the switch closed. Each unit sits
       in an nwell tied to vout or to the switch node.
   * - bist_load
     - HV NMOS sink, a copy of vref/rppd from VIN, its gate following a MIM ramp charged by a copy
       of the same current
     - The output device is ten times a 50-finger diode fed with up to 2.25 mA, so its gate has the
       current to follow the edge's first nanoseconds, and it stands at about 3 nA a finger (under
       2 uA) before the edge. The ramp is still charged from a copy of vref/rppd, so its slope
       spreads with rppd squared and the MIM (the clocked ramp of AR4 is not built).
   * - bist_ladder
     - taps behind about 2.5 MOhm, 40 us to settle
     - taps behind about 4.5 MOhm at typ: 80 units of about 280 kOhm keep the current under 0.1 uA
       at fast_hot, and the taps take about 1 ms to settle (DR11).
