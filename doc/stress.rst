Device stress
=============

At VIN = 3.6 V many gates of the regulator and of the self-test swing from rail to rail, so 3.6 V
stands across their oxide. The process rates V_GS of the HV devices at 3.3 V, and the kit's models
flag 3.0 V on V_GS, V_GD and V_DS of sg13_hv_nmos and sg13_hv_pmos (VGS_MAX, VGD_MAX and VDS_MAX;
1.6 V for the sg13_lv devices). The design keeps these gates, as the kit's own I/O cells are
characterised at 3.6 V on the same devices, on the condition that no node goes beyond the rails
(Design review, finding DR9). This note gives the largest terminal voltages that the simulations
reach at the two 3.6 V corners, for the datasheet.

Method
------

``ldopy/stress.py`` works on a run folder that ``signoff sim`` wrote
(``build/signoff/ldo.sim.BENCH/spec/BENCH/CORNER``):

- It flattens ``run.sp`` and ``cells.spice`` with the project's netlist reader. Every MOS of the
  kit (sg13_lv and sg13_hv, and any M element), every MIM (cap_cmim, cap_rfcmim) and every
  resistor (rppd, rhigh, rsil) is reported. An element line it does not know stops it.
- It copies the folder to ``build/stress/BENCH/CORNER`` and replaces the control block with one
  that saves every net of the flattened netlist and writes each transient to its own raw file.
  The deck's measures are dropped. ngspice then runs the copy on one thread.
- For every MOS it takes the largest abs(V_GS), abs(V_GD) and abs(V_DS), and for every MIM and
  resistor the largest abs(V) between its two ends, each with its time. For every net of a kit
  device it takes the largest excursion above VIN and below ground, over the whole run and over
  the time where VIN is within 1 % of its final value (powered).
- It prints the worst device of each kind and counts the MOS over 3.0 and 3.3 V by block, and
  writes ``stress.csv`` (every device) and ``nets.csv`` (every net).

The script exits with status 1 when a transient stops before its end, when a net is missing from
the raw file, when a device line is not understood or when ngspice fails. A run that stopped
early is still reported, headed STOPPED EARLY with the time it reached, and every row of its CSV
files carries that time.

============================================================ ==================================================
command                                                      what it does
============================================================ ==================================================
``make stress``                                              startup and selftest at fast_cold and fast_hot
                                                             (``signoff sim signoff/ldo.toml BENCH --corner
                                                             fast_cold,fast_hot --samples 0 -j 2``), then the
                                                             script on each of the four runs, two at a time
``python3 -m ldopy.stress RUN_FOLDER``                       one run
``python3 -m ldopy.stress RUN_FOLDER --reuse``               reads the raw files already written
``python3 -m ldopy.stress RUN_FOLDER --list 3.3``            also names every MOS over 3.3 V in abs(V_GS) or
                                                             abs(V_GD)
============================================================ ==================================================

``make stress`` is not part of CI. It fails while the self-test at fast_cold stops early.

Results
-------

All figures below are from one run of ``make -o build/venv/done stress`` on commit 3b0489e,
25 December 2026, 01:34 to 02:05 UTC (30.3 minutes on a shared 8-core machine, two processes at a
time). The ``-o`` was needed only because the Python environment was linked in rather than built
by ``make setup``. Every block is a schematic, with no mismatch. The counts by cell and the
durations below were read afterwards from that run's CSV and raw files.

The startup runs and the self-test at fast_hot finished. The self-test at fast_cold stopped with
'timestep too small' at 66.54 us of 82.5 us, in the signoff run and again in the script's own
run, so its figures cover the start-up, test mode, the load step and 1.3 us after the load's
release, but not the shift-out of the count. The target ended with an error for that run.

.. list-table:: Worst device of each quantity
   :header-rows: 1

   * - run
     - abs(V_GS)
     - abs(V_GD)
     - abs(V_DS)
     - MIM
     - resistor
   * - startup, fast_cold
     - 3.600 V, ldo_bias XMS2
     - 3.600 V, ldo_assist XMP1
     - 3.600 V, ldo_assist XMK1
     - 1.226 V, ldo_discharge XCC1
     - 1.395 V, ldo_pass XRB
   * - startup, fast_hot
     - 3.600 V, ldo_bias XMS2
     - 3.492 V, ldo_assist XMP1
     - 3.600 V, ldo_assist XMP1
     - 1.149 V, ldo_discharge XCC1
     - 1.498 V, ldo_pass XRB
   * - selftest, fast_cold (to 66.54 us)
     - 4.040 V, bist_levelup XMP2 (clock)
     - 3.997 V, bist_latch XMP12 (low)
     - 4.444 V, bist_latch XMN7 (high)
     - 3.597 V, bist_load XC50
     - 3.539 V, bist_load XR50
   * - selftest, fast_hot
     - 3.980 V, bist_latch XMN12 (low)
     - 3.980 V, bist_latch XMN12 (low)
     - 4.323 V, bist_latch XMN7 (high)
     - 3.598 V, bist_load XC50
     - 3.470 V, bist_load XR50

The four sg13g2 buffers of the sequencer's outputs, the only sg13_lv devices, reach 1.372 V at
most, under their 1.6 V flag. No MIM or resistor has a rating checked here.

Devices over the limits
~~~~~~~~~~~~~~~~~~~~~~~

Every MOS that passes 3.0 V in abs(V_GS) or abs(V_GD) in any of the four runs also passes 3.3 V,
because the gates swing the whole 3.6 V. The same devices are therefore named for both limits.
Of the 343 MOS in the self-test bench's circuit, 99 pass 3.3 V in abs(V_GS) and 144 in
abs(V_GD), 145 in either. The table counts each device of a cell once, whichever instance
reached the figure.

=============== ===== ========================= ========================= ==========================
cell            MOS   over 3.3 V in abs(V_GS)   over 3.3 V in abs(V_GD)   worst abs(V_GS), abs(V_GD)
=============== ===== ========================= ========================= ==========================
ldo_bias        10    1                         0                         3.600 V, under 3.0 V
ldo_assist      36    0                         14                        under 3.0 V, 3.609 V
ldo_gain        30    0                         2                         under 3.0 V, 3.409 V
bist_latch      37    33                        35                        3.998 V, 3.997 V
bist_load       74    25                        34                        3.712 V, 3.710 V
bist_levelup    12    4                         7                         4.040 V, 3.911 V
bist_leveldown  4     1                         2                         3.629 V, 3.628 V
bist_divider    1     1                         1                         3.611 V, 3.612 V
=============== ===== ========================= ========================= ==========================

The devices, by cell (the instances of a cell are merged):

- ldo_bias: XMS2, the start-up pull-up, whose gate is on vss (abs(V_GS) only).
- ldo_assist: XMK1 to XMK8, XMP1, XMP2 and XMS1 to XMS4 (abs(V_GD) only).
- ldo_gain: XMC1 and XMXM (abs(V_GD) only, 3.35 to 3.41 V).
- bist_latch, both instances: XMN1 to XMN5, XMN10 to XMN19 and XMP1 to XMP18 in both
  quantities, and the input pair XMN6 and XMN7 in abs(V_GD). Only the kickback dummies XMN8 and
  XMN9 stay under 3.0 V.
- bist_load: XMN1 to XMN7, XMN21, XMN22, XMN24, XMN42, XMN52, XMN54, XMN55, XMP1 to XMP7,
  XMP50, XMP51, XMP58 and XMP63 in both quantities, and XMN43, XMN60, XMN65, XMP21, XMP23,
  XMP25, XMP27, XMP44 and XMP46 in abs(V_GD).
- bist_levelup, all three instances: XMN6, XMP2, XMP3 and XMP5 in both quantities, and XMN2,
  XMN3 and XMN5 in abs(V_GD).
- bist_leveldown, the instance on the low latch only, at fast_cold: XMN1 in both quantities and
  XMP1 in abs(V_GD).
- bist_divider: XMN1 in both quantities.

The pass device, ldo_ea and ldo_discharge stay under 3.0 V in abs(V_GS) and abs(V_GD).

abs(V_DS) passes the 3.0 V flag on more devices. In the regulator these are ldo_assist's 14
devices above and ldo_bias XMS2 (up to 3.61 V), ldo_gain XMC1, XMI2A, XMI2B, XMNMO, XMTS and XMXM
(up to 3.55 V), and, between 3.0 and 3.3 V, ldo_gain XMNDB and XMPMO, ldo_ea XMCE1, XMCE2, XMCR,
XMIS1 and XMIS2, and ldo_discharge XMF, XMLK and XMLX (3.07 to 3.30 V). In the self-test cells
abs(V_DS) reaches 4.44 V. The CSV files give every device's figures and times.

Nodes beyond the rails
~~~~~~~~~~~~~~~~~~~~~~

In the startup runs no net of a kit device leaves the rails by more than 0.1 mV once VIN is up.
During the 10 us supply ramp, ldo_bias's kick node falls 375 mV below ground at fast_cold
(178.6 mV at fast_hot), about 2 us into the ramp. The bench holds vref at 1.2 V from the start, so
over the whole run vref stands 1.2 V above the rising VIN. We judge the rails on the powered span.

In the self-test the regulator's own nets stay within 15 mV of the rails. The latches and level
shifters do not. With VIN up, these nets leave the rails by more than 100 mV (at fast_cold m1
stays within 40 mV):

================================ ============ =============== ==============
nets                             side         fast_cold       fast_hot
================================ ============ =============== ==============
bist_latch dn, dp                above VIN    0.78 to 0.88 V  0.76 to 0.83 V
bist_latch outn, outp            above VIN    0.21 to 0.40 V  0.18 to 0.38 V
bist_latch m2, m1                above VIN    0.21 to 0.25 V  0.19 V
bist_levelup n1, n2, ab          below ground 0.18 to 0.45 V  0.18 to 0.32 V
bist_leveldown ab and its output below ground 0.23 and 0.30 V under 0.1 V
bist_load n1, n3, active, q_in   either       0.12 to 0.16 V  0.12 to 0.14 V
================================ ============ =============== ==============

The largest come at each rising edge of the latch clock. ck rises from 0 to 3.6 V in about
0.3 ns while dp and dn sit precharged at VIN, and lifts them 0.8 V above VIN before the tail pulls
them down. At fast_hot dn stands more than 100 mV above VIN for 158 ns in all, over 411 clock
edges. In the level-up shifters, when a 1.2 V input falls in about 0.1 ns, n1 dips under ground
before the cross-coupled PMOS pulls it up (0.32 V at fast_hot, when load_en falls at 65.2 us).
These excursions set the figures above 3.6 V in the tables: 4.0 V on gates and 4.44 V across the
latch's input pair.

So the condition of finding DR9 holds for the regulator but not for the self-test circuits. This
stands in the open items (stress_beyond_rails).

What was not run
~~~~~~~~~~~~~~~~

- The self-test at fast_cold after 66.54 us.
- Any other bench (step, dc, vin_step, dropout and the rest) and any corner other than fast_cold
  and fast_hot.
- Mismatch samples, and the extracted layout, which does not exist yet.
- The body terminals: V_GB, V_DB and V_SB are not reported, although the models also flag V_DB
  and V_SB (1.6 V).

Peaks are read at the simulator's own time points, so an edge shorter than the time step can peak
a little higher than reported.
