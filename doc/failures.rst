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
