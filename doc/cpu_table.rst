.. ============================================================================
.. cpu_table.rst  CPU time and memory of the sign-off
.. ============================================================================

1 CPU time and memory
=====================

The sign-off runs on 8 cores and must end within 120 minutes. It is held to
about 60 minutes of wall time, and no run may need more than half of its own
time-out, because signoff's time-out counts wall time and a busy machine
stretches it. The core's configuration runs beside the converter's on one
core of its own (`make signoff`).

The CPU time of a deck is ngspice's own (user and system) time from its
`rusage everything` lines: netlist loading, expansion and parsing, and every
analysis. The whole-converter bench prints the user time and the peak
resident memory of all its ngspice processes. `python3 -m measure.runtime`
gathers both from the run folders and prints the table below.

The following table gives each bench's figures in the CI run of commit e0c0216 on a clean clone
(`.ci/run` with an empty HOME and nothing else running, 58.0 minutes of wall time, 259.6
CPU-minutes of user time by `time`), as that run printed them. The core rows are the
configuration signoff/core.toml, and a fault in brackets is a run of the planted fault. The
logic bench simulates RTL in Icarus and starts no ngspice process, so it shows no CPU time.

.. list-table::
   :header-rows: 1
   :widths: 30 8 12 16 12

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
     - Peak memory (MB)
   * - convert
     - 3
     - 122.4
     - 45.0
     - 1530
   * - core
     - 6
     - 10.8
     - 3.9
     - 127
   * - flow
     - 1
     - 5.7
     - 3.9
     - 788
   * - logic
     - 1
     - 0.0
     - 0.0
     - 14
   * - logic (wrong_comb_delay)
     - 1
     - 0.0
     - 0.0
     - 14
   * - model
     - 3
     - 18.4
     - 7.0
     - 92
   * - model (shorted_degeneration)
     - 3
     - 18.2
     - 7.1
     - 92
   * - offset
     - 30
     - 31.5
     - 1.2
     - 71
   * - powerdown
     - 1
     - 2.3
     - 1.9
     - 1862
   * - stability
     - 3
     - 3.4
     - 1.5
     - 175
   * - startup
     - 3
     - 0.7
     - 0.2
     - 28
   * - startup (dead_startup)
     - 3
     - 0.8
     - 0.3
     - 28
   * - supply
     - 3
     - 13.9
     - 6.4
     - 75
   * - tuning
     - 8
     - 30.7
     - 4.3
     - 74
   * - total
     - 69
     - 258.9
     -
     -

The three convert runs take 47% of the CPU time and set the wall time. The longest, at
fast_hot, took 45.0 minutes of wall time, within half of the bench's 160-minute time-out. The
spec stage of the converter's configuration took 45.1 minutes and its planted faults 12.3
minutes after it. Every other run took at most 7.1 minutes, within half of its own time-out.
The whole sign-off takes 258.9 CPU-minutes, past the 240 CPU-minutes of the plan's budget. The
CI run of commit 8ae3c1e, whose figures the README and the datasheet give, took 64.6 minutes
and 289.7 CPU-minutes while the decimator's flow ran beside it on one or two cores.

1.2 Settled windows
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
