Sort yield
==========

``make selftest-mismatch`` runs the self-test bench on mismatch samples at slow_cold and fast_cold,
where the step is largest and the window's edges move most, and reports the share of samples whose
pass bit is 1 (signoff/selftest_mismatch.toml, row selftest_sort_yield). Every sample stands for a
part with no defect, so the share is the sort yield, and it must be 1.

First run
---------

``make selftest-mismatch SAMPLES=3`` on a copy of commit ae5cf5a (the core as schematics),
25 December 2026, 01:28 to 02:28 UTC, two runs at a time. Three samples a corner is far short of
the 30 that the target takes by default, so these figures show the failure, not a yield.

.. list-table::
   :header-rows: 1

   * - run
     - count
     - pass
     - under the test load
   * - slow_cold, no mismatch
     - 3
     - 0
     - 149.4 mV
   * - slow_cold, samples 1 to 3
     - 5, 3, 1
     - 0, 0, 0
     - 68.9 to 149.3 mV
   * - fast_cold, no mismatch and samples 1 to 3
     - none
     - none
     - the bench stopped with "timestep too small" at 66.5 to 66.7 us

No good part passes at slow_cold, because the regulator's own step misses there, and fast_cold
gives no count at all. Both stand in signoff/pending.
