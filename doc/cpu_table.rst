.. ============================================================================
.. cpu_table.rst  CPU time of the sign-off
.. ============================================================================

1 CPU time
==========

The whole sign-off must fit 240 CPU-minutes with 20% in reserve, 192
CPU-minutes. The CI run of commit 487c3a2 on a clean clone (`.ci/run`, both
configurations) took 181 CPU-minutes of user time by `time`, 45.9 minutes of
wall time, while about six other simulations ran on the same 8 cores.

The following table gives each bench's time as `python3 -m measure.runtime`
prints it in that run, the sum of the wall time of its runs, and the same
figures scaled by 181/282 to the measured user time. The wall times read
high because the machine ran about 14 processes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 20 10 25 25

   * - Bench
     - Runs
     - Wall time of its runs (min)
     - Scaled to CPU time (min)
   * - tuning
     - 8
     - 107.7
     - 69.1
   * - offset
     - 30
     - 73.6
     - 47.2
   * - supply
     - 3
     - 49.1
     - 31.5
   * - core (core.toml)
     - 6
     - 39.4
     - 25.3
   * - stability
     - 3
     - 8.7
     - 5.6
   * - startup
     - 3
     - 2.3
     - 1.5
   * - powerdown
     - 1
     - 1.4
     - 0.9
   * - total
     - 54
     - 282.1
     - 181

The sign-off therefore stays within the 192 CPU-minutes that keep the
reserve, by 6%. The convert bench is not part of it: at typ it took about 110
minutes of one core on the same loaded machine.
