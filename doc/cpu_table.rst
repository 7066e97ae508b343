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

The following table gives each bench's figures in the CI run of commit 8ae3c1e on a clean clone
(`.ci/run` with an empty HOME, 64.6 minutes of wall time, 278.0 CPU-minutes of user time by
`time`), as that run printed them. Another job ran the decimator's flow on one or two cores
for most of that run. The submission before it (commit 569c38b, the same benches but for the
model fault's short windows) took 58.1 minutes in CI. The core rows are the configuration
signoff/core.toml, and a fault in brackets is a run of the planted fault. The logic bench
simulates RTL in Icarus and starts no ngspice process, so it shows no CPU time.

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
     - 131.7
     - 51.7
     - 1530
   * - core
     - 6
     - 13.6
     - 6.3
     - 125
   * - flow
     - 1
     - 5.9
     - 4.4
     - 749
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
     - 19.3
     - 7.8
     - 92
   * - model (shorted_degeneration)
     - 3
     - 18.2
     - 6.8
     - 92
   * - offset
     - 30
     - 38.2
     - 1.6
     - 71
   * - powerdown
     - 1
     - 2.6
     - 2.2
     - 1763
   * - stability
     - 3
     - 4.3
     - 2.1
     - 175
   * - startup
     - 3
     - 0.8
     - 0.3
     - 28
   * - startup (dead_startup)
     - 3
     - 0.7
     - 0.2
     - 28
   * - supply
     - 3
     - 16.7
     - 7.9
     - 75
   * - tuning
     - 8
     - 37.7
     - 5.5
     - 74
   * - total
     - 69
     - 289.7
     -
     -

The three convert runs take 45% of the CPU time and set the wall time. The longest, at
fast_hot (11 restarts), took 51.7 minutes of wall time, within half of the bench's 160-minute
time-out. The spec stage of the converter's configuration took 51.9 minutes and its planted
faults 12.1 minutes after it. Every other run took at most 7.9 minutes, within half of its own
time-out. The whole sign-off takes 289.7 CPU-minutes, past the 240 CPU-minutes of the plan's
budget.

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
