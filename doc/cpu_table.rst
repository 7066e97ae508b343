.. ============================================================================
.. cpu_table.rst  CPU time of the sign-off
.. ============================================================================

1 CPU time
==========

The whole sign-off must fit 240 CPU-minutes with 20% in reserve, 192
CPU-minutes. The CI run of commit 6416951 on a clean clone (`.ci/run`, both
configurations) took 267.9 CPU-minutes of user time by `time` and 46.6 minutes
of wall time on 8 cores, while one other simulation ran at low priority
beside it. It exceeds the 192 CPU-minutes by 40% and the 240 CPU-minutes by
12%.

The following table gives each bench's time as `python3 -m measure.runtime`
prints it in that run, the sum of the wall time of its runs. With at most
eight runs on eight cores these are close to CPU time.

.. list-table::
   :header-rows: 1
   :widths: 20 10 25

   * - Bench
     - Runs
     - Wall time of its runs (min)
   * - tuning
     - 8
     - 90.7
   * - offset
     - 30
     - 72.1
   * - supply
     - 3
     - 51.6
   * - core (core.toml)
     - 6
     - 40.0
   * - stability
     - 3
     - 12.2
   * - startup
     - 3
     - 1.8
   * - powerdown
     - 1
     - 0.7
   * - total
     - 54
     - 269.1

The CI run of commit 487c3a2 took 181 CPU-minutes. The rings now run at
1.0 MHz or more at slow_cold, against 0.55 MHz then, so every bench simulates
more ring edges, and the composite diodes add 176 devices to the extracted
core. The tuning, offset and supply benches still use windows sized for the
earlier 1.8 us period of the slowest ring; shorter windows are the first
saving. The convert bench is not part of the sign-off: at typ it took 80
CPU-minutes on the circuit before the last trim of the V-to-I stages.

1.1 Settled windows
-------------------

The DC windows now open after the rings have settled and hold 1.1 periods of
the slower ring at slow_cold (Settled DC windows, section 1.2), which
shortened the tuning, supply and core records, and the stability bench's AC
operating points no longer fall back to a transient at slow_cold. The
following table gives the CPU time (user and system time of ngspice) of one
run of each bench on the decks of commit c20ecd1 and of commit 95d3afb, with
the core drawn and extracted, run one at a time with `signoff sim` while
other simulations loaded the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12

   * - Bench and run
     - Record (us)
     - Before (s)
     - After (s)
     - Runs in the sign-off
   * - tuning, slow_cold, vcm 0.77 V
     - 19.7 to 15.5
     - 252.7
     - 203.9
     - 8
   * - supply, slow_cold
     - 17.95 to 12.4
     - 293.9
     - 229.1
     - 3
   * - core (core.toml), slow_cold, vcm 0.77 V, two transients
     - 6.4 to 4.8
     - 125.0
     - 93.8
     - 6
   * - offset, typ, two samples
     - 2.85, unchanged
     - 151.9
     - 146.0
     - 30 samples
   * - stability, slow_cold
     - 3.2, unchanged
     - 151.5
     - 87.3
     - 3

Reckoned over the runs of the sign-off at these rates, the change saves
about 14 CPU-minutes. The offset runs differ only by the load of the
machine. Stability gains only at slow_cold, where the fallback ran. Its typ
and fast_hot runs took 72 and 107 s of wall time before and 76 and 102 s
after.
