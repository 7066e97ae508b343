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
