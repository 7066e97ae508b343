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

RESULTS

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
