Crossings
=========

The five corners pair slow transistors with 1.65 V and wcs passives, and fast transistors with
3.6 V and bcs passives. The specification's ranges also allow the crossings, so ``make crossings``
runs the short benches once at each of four more corners, defined in signoff/crossings.toml:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors
     - VIN
     - temperature
     - passives
   * - slow_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
   * - fast_hot_1v65
     - ff
     - 1.65 V
     - 125 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.65 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs

The benches are dc, discharge_op, loop, step, startup, dropout, bist_load and window, each once a
corner without mismatch (the dc bench sweeps VIN over 1.65 and 3.6 V at every corner, and the
dropout bench sets its own VIN). The selftest bench is not run there.

Results
-------

From ``make crossings`` on a copy of commit 7f5776d with this target, 25 December 2026, 01:17 to
01:28 UTC, two runs at a time. Every row that these benches judge is met at every crossing except
the following.

.. list-table::
   :header-rows: 1

   * - row
     - slow_cold_3v6
     - fast_hot_1v65
     - slow_cold_bcs
     - fast_hot_wcs
   * - step_undershoot (80 mV)
     - 61.9 mV
     - 84.1 mV
     - 147.0 mV
     - 91.5 mV
   * - discharge_local_gain_noload (10)
     - 3.5
     - 10.9
     - 3.8
     - 11.1
   * - discharge_local_gain_full (10)
     - 2.3
     - 3.6
     - 2.0
     - 5.0
   * - discharge_mb_saturated_noload (0 V)
     - -48 mV
     - 44 mV
     - -44 mV
     - 39 mV
   * - discharge_mb_saturated_full (0 V)
     - -33 mV
     - 52 mV
     - -36 mV
     - 57 mV
   * - window bench
     - stopped
     - ran
     - ran
     - ran

- The step's undershoot misses at three crossings. The worst is slow transistors with bcs
  passives, 147 mV against 106.9 mV at slow_cold. bcs makes every MIM smaller (Cc1, C0 and the
  replica node's 20 pF among them) while the devices stay slow; which of them costs the most has
  not been run yet.
- The discharge path's local-gain rows miss as they do at the cold corners.
- The window bench stopped at slow_cold_3v6 with "timestep too small" 9.5 ns into its run, with
  trouble at VIN, so it gives no edge error there. At the other three crossings the window's edges
  sit within 1.6 mV of their nominal and the latches decide in 7.0 to 11.6 ns.
- Phase margin is 45.6 degrees at its worst (slow_cold_bcs), dropout 251 mV, the output within
  0.15 % of 1.2 V at every supply and after start-up, and the test load 20.2 to 25.3 mA.

Each miss stands in signoff/pending.
