# Capacitor-less LDO with wafer-sort self-test (IHP SG13G2)

A hard macro that regulates the 1.65 to 3.6 V I/O supply down to a 1.2 V rail for an on-chip
sg13g2_stdcell domain of up to 20 mA, with no external capacitor and the domain's own 100 pF as the
only load capacitance, from -40 to 125 C. The regulator follows the transient-improved topology of
Wang et al. (A Capacitor-less Transient-Response-Improved CMOS Low-Dropout Regulator, sections 3
and 4): an error amplifier and the Mc1 to Mc3 gain stage drive a 2 mm PMOS pass device, a
unilateral discharge path (Cc1 into the common-gate Mf, boosted by Mb) pulls the pass gate down on
an undershoot, and the charge path (Cc2 and Rf into the amplifier's output, through Kc) pulls it up
on an overshoot.

The fast paths are scheduled by the load. A 1/500 replica of the pass device, its drain held at
vout by a cascode, reads the pass current. A second input pair gives the proportional drive into
the gate, and its tail falls as the replica current rises. Cc1's current divides at gb between Mf
and a dump device that takes 108 times the replica current (up to about 0.5 mA) from the output,
so the share that reaches the gate falls with the load while gb's conductance rises. No scheduled DC current reaches the gate:
the pair's halves arrive with opposite signs, a matched sink takes the dump's current out of gb
again, and Mf's own DC current is returned by a replica of Mf. The amplifier's second output
drives an assist that pulls the output down only while it stands a few mV above the loop's level.

A self-test mode lets a wafer-sort tester check the load transient on chip. An HV NMOS load steps
the output, two StrongARM latches compare a divided output against a window of 1.2 V plus or minus
60 mV, and a SystemVerilog sequencer counts the samples outside the window and shifts the count out
with a pass bit.

```
            VIN (1.65..3.6 V)
   +------------+--------------+----------------------+----------------+
   |            |              |                      |                |
 ldo_bias -nb,pb-> ldo_ea --ea--> ldo_gain ------gate--+--> ldo_pass ---+--> VOUT --+-- load, 100 pF
 (beta mult.)  vref ->|  |        (Mc1..Mc3, Cc2, Rf, |   (2 mm PMOS,   |           |
               (10k)  |  |         second pair,       |    rhigh bleed) |           |
                      |  |         pass replica) --pr--+-- ldo_discharge |           |
                      |  +--excess--> ldo_assist -------(Cc1, Mf, Mb,    |           |
                      |                   |              dump, C0)       |           |
                      +------ VSENSE -----+---------------------------------------- sense at the load
   self-test (VIN domain)                           sequencer (1.2 V domain)
   bist_ladder: vref -> 0.855 V, 0.945 V             bist_sequencer.sv (d_cosim)
   bist_divider: 0.75 x VOUT, 1.7 uA, MIM-balanced   clk, rst_n, start
   bist_latch x2 (StrongARM) -- bist_leveldown -->   -> test_en, load_en, sdo, done
   bist_load: 22.5 mA ramps, 10:1 from its diode  <-- bist_levelup ----
```

## Results

The table comes from W23, the last finished whole run: `.ci/run` on a clean clone of commit
f5a1fac with CI=true and an empty HOME on 26 December 2026 (from 18:05 UTC, 8 cores, 45.6 minutes
and 330 CPU minutes, over the 30 minutes and 200 CPU minutes planned, which stands in the open
items). `signoff run signoff/ldo.toml` gave SIGNOFF OPEN (every failing row is in the open items);
`signoff run signoff/ldo_core.toml`, run beside it, gave SIGNOFF PASS. The core (ldo_bias,
ldo_ea, ldo_gain and ldo_discharge) is simulated as extracted from its layout, the pass device, the
assist and the self-test blocks as schematics, with no mismatch unless the row says so, at five
corners (typ tt 3.3 V 27 C; slow_hot and slow_cold ss 1.65 V at 125 and -40 C; fast_cold and
fast_hot ff 3.6 V at -40 and 125 C).

| row | limit | W23: worst, where | status |
|---|---|---|---|
| step_undershoot | 80 mV | 98.7 mV at slow_hot, 83.0 mV at fast_hot (70.3 mV at typ) | met at typ, slow_cold and fast_cold; open |
| step_overshoot | 80 mV | 73.4 mV at slow_hot (46.3 mV at typ) | met |
| step_recovery (stretch) | 10 us | 1.39 us at slow_cold | met |
| phase_margin, 0 to 20 mA | 45 deg | 46.1 deg at fast_cold, 1 mA (49.2 at typ) | met |
| startup_output | +-2 % | -0.19 % at slow_hot, on VIN ramps from 0 V in 10 us and 1 ms with no load, where the output peaks at 1.41 to 1.59 V (1.59 V at slow_hot) and 1.20 to 1.22 V; a faster ramp or a loaded output peaks higher | met |
| startup_bias | 1 uA | 3.77 uA at slow_cold | met |
| dropout, slow_hot | 300 mV | 293.7 mV | met |
| quiescent_current, typ | 140 uA | 137.7 uA, the whole macro idle after reset, every node settled | met |
| dc_output, 1.65 and 3.6 V | +-2 % | -0.22 % at slow_hot | met |
| dc_output_mismatch, 3 sigma of 30 | +-2 % | -25.44 % at slow_cold, -4.18 % at fast_cold (-0.76 % worst at the other corners) | open |
| window_high_edge, 3 sigma of 30 | +-12 mV | 9.4 mV at slow_hot | met |
| window_low_edge, 3 sigma of 30 | +-12 mV | 5.7 mV at fast_hot at the five corners; lost at ss, 3.6 V, -40 C, where the clock level-up stops switching while the output is still above 1.14 V | open |
| selftest_typ | pass 1 | pass 1, count 0, 58.8 mV under the test load from a settled start; the output's minimum, 1.1392 V, lies under the 1.14 V edge between two samples | met |
| selftest | pass 1 | pass 1 at typ, slow_hot, slow_cold and fast_cold (58.8, 65.9, 68.4 and 56.9 mV under); pass 0 at fast_hot (count 1, 72.0 mV under: with the window's edges within about 1.5 mV of their set points a sample falls under 1.14 V) | open |
| model_agreement, model_psrr | 15 %, 30 dB | no model yet | open |
| sequencer_bench, sequencer_reset, flow rows | 0 | not built yet | open |
| discharge_local_gain (project row) | 10 | 2.0 at slow_cold, 20 mA (3.6 at slow_cold, no load) | open |
| discharge_mb_saturated (project row) | 0 V | -45 mV at slow_cold | open |
| local_loop_margin, no load and 20 mA (project rows) | 45 deg | 79.9 and 72.1 deg at fast_hot | met |
| vin_step_peak (project row) | 1.32 V | 2.07 V at typ, 1.96 V at fast_hot | open |
| vin_step_settled (project row) | +-2 % | -0.22 % at slow_hot | met |
| bist_load_current (project row) | 20 to 25.5 mA | 20.01 mA at slow_hot, 25.44 mA at fast_cold | met |
| test_step_match_undershoot (project row): under the test load over under the specification's step | 0.85 to 1.15 | 0.678 at slow_hot; 0.855 at typ, 0.877 to 1.047 at the other corners | open |
| test_step_match_overshoot (project row) | 0.85 to 1.15 | 0.568 at slow_hot, 0.669 at typ, 0.808 at fast_cold | open |
| sequencer_cosim (project row) | 1 | 1 | met |
| selftest_catches_dip (project row) | pass 0 | pass 0, count 1, with the sequencer's 80 settle cycles | met |
| window_clocked_high_edge and _low_edge (project rows): trip points with the tester's clock running, 3 sigma of 10 | +-12 mV | -10.0 and -8.4 mV at slow_cold | met |
| core_startup_bias (ldo_core) | 1 uA | 3.77 uA at slow_cold | met |
| DRC, LVS, extraction of ldo_core | clean | clean, 273,820 um2 | met |
| planted faults | caught | Cc1 to ground: 168.0 mV over at slow_hot; CEA at 15 um: -36.3 deg at slow_cold; Cc1's via left out: LVS | met |

The test load was redesigned on 26 December 2026 so that its edge follows the specification's step
from its first nanoseconds (`doc/failures.rst`, The test load did not apply the specification's
step); the self-test and bist_load benches now
start from a settled regulator. Each ladder tap carries half of the divider's capacitance again, so the
latches' kickback moves both inputs of a latch alike and the window's edges hold with the tester's
clock running (`doc/failures.rst`, The latches' kickback piled up on the divider with the clock
running). The quiescent current is that of the whole macro, read once the regulator's schedule has settled,
hundreds of microseconds after power-up. The test load's reference core runs only while test_en is
high, and the amplifier's cascode biases run at Iu/2. The extracted core draws its mismatch samples
in the order of its devices, so each change of the layout draws new ones: the present layout misses
dc_output_mismatch at slow_cold and fast_cold, where the layout before the change of the cascode
biases missed it at slow_cold alone, and on the schematic core, whose draws stay, the change moves
each sample by 0.04 % at most. The hot corners' undershoot is the pass device's weak inversion at no
load. The causes and the attempts are in `doc/failures.rst`, the crossings in `doc/crossings.rst`,
the first sort-yield run in `doc/sort_yield.rst`, the device stress in `doc/stress.rst`, and the
design-review findings in `doc/design_review.rst`. The crossings, the sort-yield and the stress runs
were made on the unshielded core of W12 and have not been run again.

## The drawn core

The reference, the amplifier, the gain stage and the discharge path are drawn as one cell,
`ldo_core` (`cells/ldo_core.spice` connects the four blocks as the regulator does), by
`layout/ldo_core.py`. `make layout` writes `build/gds/ldo_core.gds` and then measures LU.b and the
wide-metal spaces with `ldopy/gds_rules.py` (also `make gds-rules`). The script reads the devices and their nets from
the blocks' schematics and places them by hand:

- every transistor is the kit's nmosHV or pmosHV PCell, in NMOS and PMOS rows with a ptap or ntap
  bar under each row and tie columns about 12 um apart
- the amplifier's input pair is a common centroid (MIS1, MIR1, MIR2, MIS2) between dummies, as is the
  gain stage's second pair, and the mirrors are interdigitated units between dummies
- every resistor is a chain of identical rppd or rhigh units with a dummy at each end of a group
- every stub rises on Metal2 to a Metal3 track above its row, and a net that leaves its row runs on
  a Metal4 trunk at the right, where the ports are labelled; a trunk spans only its own tracks and
  plate straps
- no two nets that move at the loop's frequencies run side by side: a quiet net (vss, vin, nb, pb)
  or a grounded shield goes between them, on the channels and among the trunks
- the five MIM capacitors sit in a column over the devices, and Cc1 and the schedule's 20 pF are
  cut into two and four parallel units because one MIM may cover 5625 um2 at most

![ldo_core](doc/figures/ldo_core_layout.png)

The picture comes from `make layout-picture`. The drawing is a sparse first cut: every net of a row
has its own track in the row's channel, 2 um apart, with trunks 3 um apart and shields between
moving nets. At a 0.7 um pitch and unshielded the loop lost 9 degrees at typ; at 2 um, still
unshielded, it read 41.4 degrees at fast_cold, where the shields, trunks cut to their reach and the
fast pair's mirror nodes placed nearest their trunks give 46.3 in W14, and 46.1 in W17 (`doc/failures.rst`, The drawn
core's wiring cost margin). The shields take the area from 150,240 to about 260,000 um2, and the
amplifier's longer bias resistors to 273,820 um2.

`signoff/ldo_core.toml` judges the cell's DRC, LVS and extraction, runs `core_startup` on the
extracted core with the pass device, the assist and 100 pF around it as in the regulator, and
plants one fault, the Via4 from Cc1's bottom plate to gb left out of the script, which LVS must
catch. In W23 `signoff run signoff/ldo_core.toml` (outside the project folder, so the lock was not
compared) gave SIGNOFF PASS:

| item | result |
|---|---|
| drc, lvs, pex | pass; 273,820 um2 |
| core_startup_bias, at least 1 uA | met: 3.77 uA at slow_cold to 8.06 uA at fast_hot |
| faults | the missing via is caught by LVS |

The regulator's configuration, `signoff/ldo.toml`, simulates ldo_core as extracted from this GDS in
every bench that instantiates the regulator, except discharge_op, which reads device operating
points that the extracted netlist does not name and joins the four schematic blocks itself. The
local loop of Mf and Mb is measured on the extracted core by a command bench,
`python3 -m ldopy.local_loop`: it finds Mb in the extracted netlist by its nets, moves its gate onto
a new port and runs Tian's probe there at no load and 20 mA, with the regulator's own loop closed
(rows local_loop_margin_noload and local_loop_margin_full, at least 45 degrees).

## Getting started

The project needs `signoff`, the sign-off command installed on every machine of this kind, with
ngspice 45 (with d_cosim and the ivlng shim), Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. `signoff run` prints a verdict on its last line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands on the list of open items, `signoff/pending`.

On a fresh machine, as root:

| command | what it does |
|---|---|
| `make setup selftest` | the main job: the whole self-test at typ, every analog block as transistors and the sequencer in the loop; prints the count, the pass bit and the deviation |
| `make setup test` | the tests: pytest on the measurement code, then `signoff run` whole on `signoff/ldo.toml` and `signoff/ldo_core.toml` |
| `make layout` | the drawn core's GDS, and our own measure of LU.b and the wide-metal spaces |
| `make stress` | outside CI: the startup and self-test benches at fast_cold and fast_hot, then the largest V_GS, V_GD and V_DS of every device and the nets beyond the rails (Device stress) |
| `make crossings` | outside CI: the short benches at the four crossing corners of `signoff/crossings.toml` (`doc/crossings.rst`) |
| `make selftest-mismatch` | outside CI: the self-test on mismatch samples at slow_cold and fast_cold, for the sort yield (`doc/sort_yield.rst`) |
| `make layout-picture` | the layout picture in `doc/figures/` from the GDS |

`make setup` installs the Debian packages and a Python environment in `build/venv`, and checks
that the tools and the kit are there. `.ci/run` runs the second command and prints
`signoff/pending`. The main job took 9 to 11 minutes of one core at typ on the schematic core
(single runs of 25 December 2026), against the 5 minutes planned, and 13.8 minutes at typ with the
core extracted, beside two other runs (single run of 08:38 UTC), and 17.8 minutes at typ with the
present circuit beside other runs (single run of 22:05 UTC); it stands in the open items. The whole
run took 45.6 minutes and 330 CPU minutes in W23 on 8 cores, with the core's configuration beside
the regulator's; the window_clocked rows' 50 runs took 126 of those minutes (7,545 s, from their
run folders' times). While designing, `signoff sim signoff/ldo.toml BENCH --corner typ --samples 0` runs one bench at one corner.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one hand-written SPICE subcircuit a file |
| `top/` | the regulator `ldo`, the whole IP `ldo_bist`, and `bist_logic`, the sequencer's cosimulation wrapper |
| `rtl/` | `bist_sequencer.sv` and its build for d_cosim |
| `benches/` | plain ngspice decks, one a row group of the specification |
| `ldopy/` | measurement code (deviation, recovery, loop gain and margins, dropout, sdo decoding), gm/ID lookup, and the small-signal loop model (`loopmodel.py`) with its netlist reader and role finder (`netlist.py`), its extraction from an ngspice operating point (`extract.py`) and its sweeps and command line (`loopsizing.py`, run as `python3 -m ldopy.loopmodel`), and the measurement of LU.b and the wide-metal spacings on a GDS (`gds_rules.py`, run on the drawn core by `make gds-rules`), the device stress report (`stress.py`), and the local loop's command bench (`local_loop.py`) |
| `sizing/` | the gm/ID sweep and the tables it wrote |
| `layout/` | `ldo_core.py`, the gdstk script that draws the core from the kit's PCells |
| `model/` | not built yet: the Verilog-A model |
| `tests/` | pytest cases; self-made inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | design review, design failures, sequencer notes, device stress |
