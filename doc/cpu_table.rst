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

The following table gives each bench's figures in the CI run of commit 6296ef3 on a clean clone
(`.ci/run`, 74.2 minutes of wall time, 263.3 CPU-minutes of user time by `time`), as
`python3 -m measure.runtime build/signoff` prints them with the present code. The CPU table of
that run itself printed no figure, because the script then also read the layout fault's LVS log.
The core rows are the configuration signoff/core.toml, and a fault in brackets is a run of the
planted fault.

.. list-table::
   :header-rows: 1
   :widths: 26 8 12 16 12

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (min)
     - Peak memory (MB)
   * - convert
     - 3
     - 166.3
     - 73.3
     - 1530
   * - core
     - 6
     - 14.7
     - 4.8
     - 125
   * - offset
     - 30
     - 32.8
     - 1.6
     - 72
   * - powerdown
     - 1
     - 0.5
     - 0.5
     - 304
   * - stability
     - 3
     - 4.5
     - 2.1
     - 175
   * - startup
     - 3
     - 0.9
     - 0.3
     - 28
   * - startup (dead_startup)
     - 3
     - 0.8
     - 0.3
     - 28
   * - supply
     - 3
     - 19.5
     - 8.7
     - 75
   * - tuning
     - 8
     - 40.1
     - 5.7
     - 74
   * - total
     - 60
     - 280.2
     - 
     - 

The three convert runs take 59% of the CPU time and set the wall time. The
fast_hot run alone took 73.3 minutes of wall time (17 restarts) and the typ
run 58 minutes (10 restarts), each within half of the bench's 160-minute
time-out. The whole run therefore ends about 14 minutes past the 60 minutes
aimed at, and the pending list says so. Every other run took at most 8.7
minutes, under a third of signoff's 30-minute default.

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
