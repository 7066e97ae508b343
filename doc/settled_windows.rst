.. ============================================================================
.. settled_windows.rst  Settling of the rings and the DC windows
.. ============================================================================

1 Settled DC windows
====================

The tuning, offset, supply and core benches read each ring's frequency over a
window on a plateau of DC input. A window runs to the end of its plateau and
opens once ring A minus ring B has settled from the step that began the
plateau, the enable or an input step (with a supply step in the supply bench).
The frequency is taken from all 30 tap crossings over whole periods, so every
window holds at least one period of the slower ring at the corner that the
bench is sized for, with 10% to spare (60% in the offset bench and 20% in the
mismatch record, for mismatch). The deck parameter late stretches every opening and keeps every
window's length. The sign-off runs late = 1, and the record of section 1.3
runs late = 2.

1.1 Settling of the differential frequency
------------------------------------------

measure.settling takes each ring's frequency from spans of ten transitions (a
third of a period). Stage delays differ a little, so each span is compared
with the span of the same starting tap and direction in the settled last
period of its plateau, whose whole-period frequency scales it. The two rings
are subtracted on a common 5 ns grid, and the settling time is the time from
the step after which the difference stays within a share of span (ring A
minus ring B from -FS to +FS, fitted over all plateaus of the records). A
span averages the frequency over its own length, so an exponential reads
about 7% late. The answer is `>ref` where the difference does not settle
before the reference period.

The records are the benches of commit c20ecd1, before the windows were
changed, with the core drawn and extracted: `signoff sim
signoff/vco_adc.toml tuning` and `supply` at slow_cold, typ and fast_hot,
`signoff sim signoff/core.toml core` at slow_cold and typ, the long-window
offset deck on two mismatch samples at slow_cold and the offset deck on five
at typ (both through a configuration like records/mismatch.toml with the
extracted core). `python3 -m measure.settling` took each corner's records
together. The following table gives the longest settling of each kind of
step, in us after the step (after en for a wake-up), to within 1% and 0.1%
of span.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12 12 12

   * - Step
     - Steps at slow_cold
     - slow_cold 1%
     - slow_cold 0.1%
     - typ 1%
     - typ 0.1%
     - fast_hot 1%
     - fast_hot 0.1%
   * - Wake-up at full scale (tuning, supply, core)
     - 7
     - 0.76
     - 1.08
     - 0.48
     - 0.74
     - 0.57
     - 0.85
   * - Wake-up at mid-scale (offset)
     - 2
     - 0.64
     - 0.76
     - 0.45
     - 0.52
     -
     -
   * - 50 mV step (tuning)
     - 16
     - 0.36
     - 0.59
     - 0.34
     - 0.56
     - 0.35
     - 0.69
   * - 200 mV step, mid-scale to +FS (offset)
     - 2
     - 0.48
     - 0.70
     -
     -
     -
     -
   * - 400 mV step (supply)
     - 4
     - 0.53
     - 0.75
     - 0.53
     - 0.81
     - 0.56
     - 0.81
   * - 400 mV step with a 100 mV supply step (supply)
     - 1
     - 0.55
     - 0.76
     - 0.54
     - 0.81
     - 0.54
     - 0.76

Span is 1504 kHz at slow_cold, 1761 kHz at typ and 1928 kHz at fast_hot.
Every step kind settles to 1% of span within 0.34 to 0.76 us and to 0.1%
within 0.52 to 1.08 us. A step of the input takes about as long at every
corner, and the wake-up is slowest at slow_cold. At fast_hot, edge timing
scatters the difference by about 0.05% of span after settling, which sets
its 0.1% times of the 50 mV steps. The offset deck of typ holds its +FS
plateau for too short a time to give a settled reference there, and the core
and the offset decks were not run at fast_hot.

1.2 Window openings
-------------------

Each opening lies past the 0.1% settling of its step kind at every corner
measured, except the +FS window of the offset benches. That window only
scales the offset: an error of 1% of span there moves the offset by 2% of
its own value, 0.06% of span at the 3% limit, so it opens past the 1%
settling. The following table gives each deck's openings and windows and
its record length before and after (late = 1).

.. list-table::
   :header-rows: 1
   :widths: 16 34 30 10 10

   * - Deck
     - Openings
     - Windows (periods of the slower ring)
     - Record before (us)
     - Record after (us)
   * - tuning
     - 1.2 us after en, 0.7 us after each 50 mV step
     - 0.80 to 1.10 us, 1.1 periods at slow_cold
     - 19.7
     - 15.5
   * - supply
     - 1.2 us after en, 0.9 us after each full-scale step
     - 1.10 us, 1.1 periods at slow_cold
     - 17.95
     - 12.4
   * - core (two runs)
     - 1.2 us after en
     - 1.10 us, 1.1 periods at slow_cold
     - 3.2 each
     - 2.4 each
   * - offset
     - 0.9 us after en, 0.55 us after the +FS step
     - 0.80 and 1.00 us, 1.6 periods at typ
     - 2.85
     - 3.30
   * - offset_long (mismatch record)
     - as offset
     - 0.85 and 1.20 us, 1.2 periods at slow_cold
     - 4.9
     - 3.55

Before this change the windows opened 150 ns after an input step, 300 ns in
the supply bench, and 1.2 us after en (1.0 us in the offset and core
benches). The mismatch record's deck ran through on two samples at slow_cold
and fast_hot (`signoff sim records/mismatch.toml offset`, schematic), and its
30-sample record was not rerun.

1.3 Windows opened twice as late
--------------------------------

`make settled` runs records/settled.toml (the tuning, supply and offset
decks) and records/settled_core.toml (the core deck) once as they are and
once with late = 2, and measure.moved prints each figure's move against a
tenth of its row's limit. The run behind the following table was made on
the decks of commit 95d3afb with the core drawn and extracted, tuning,
supply and core at slow_cold and typ and the offset bench on the first five
of its 30 mismatch samples at typ. Every figure moved by less than a tenth of
its limit.

The following table gives each figure with the windows as signed off and
opened twice as late, its move and a tenth of its row's limit.

.. list-table::
   :header-rows: 1
   :widths: 20 26 16 16 14 8

   * - Row
     - Corner
     - late = 1
     - late = 2
     - Move
     - Tenth of limit
   * - inl (%)
     - slow_cold, vcm 0.77 / 0.83
     - 0.119 / 0.113
     - 0.121 / 0.114
     - +0.001 / +0.001
     - 0.05
   * - inl (%)
     - typ, vcm 0.77 / 0.83
     - 0.083 / 0.074
     - 0.083 / 0.079
     - +0.000 / +0.005
     - 0.05
   * - offset_nominal (%)
     - slow_cold, vcm 0.77 / 0.83
     - 0.028 / 0.040
     - -0.002 / -0.025
     - -0.030 / -0.065
     - 0.3
   * - offset_nominal (%)
     - typ, vcm 0.77 / 0.83
     - -0.004 / -0.003
     - 0.004 / 0.001
     - +0.008 / +0.004
     - 0.3
   * - ring_fmin (MHz)
     - slow_cold / typ, both vcm
     - 1.0188 to 1.6565
     - 1.0188 to 1.6564
     - within 0.0001
     - 0.05
   * - ring_fmax (MHz)
     - slow_cold / typ, both vcm
     - 1.7697 to 2.5367
     - 1.7697 to 2.5367
     - within 0.0001
     - 0.4
   * - supply_shift (%)
     - slow_cold / typ
     - 0.218 / 0.144
     - 0.216 / 0.147
     - -0.001 / +0.003
     - 0.1
   * - offset (%), 5 samples
     - typ, mean - 3 sigma / mean + 3 sigma
     - -1.417 / 1.186
     - -1.251 / 1.050
     - +0.166 / -0.137
     - 0.3
   * - core_fmin (MHz)
     - slow_cold, vcm 0.77 / 0.83
     - 1.0188 / 1.0356
     - 1.0188 / 1.0356
     - within 0.0001
     - 0.05
   * - core_fmin (MHz)
     - typ, vcm 0.77 / 0.83
     - 1.6371 / 1.6569
     - 1.6371 / 1.6569
     - within 0.0001
     - 0.05

The largest move is that of the offset row, 55% of a tenth of its limit.
When the mid-scale window opened 1.8 us after en instead of 0.9 us, the
difference at mid-scale moved toward zero by 0.36 to 1.25 kHz (up to 0.07%
of span) in four of the five samples and away from it by 0.15 kHz in the
fifth, which sits near zero, and sigma fell from 0.434 to 0.383% of span.
The difference does not settle monotonically there. A third run with
late = 4 (window from 3.6 us after en) gave 4.84 kHz for the first sample,
after 6.78 and 6.13 kHz, and -10.98 kHz for the second, after -10.89 and
-9.66 kHz. This wander of about 1 kHz over the first 4 us after en lies
below the 0.1% of span that the settling table resolves, and its cause was
not isolated. The offset_nominal figures, also read at mid-scale, move by up
to 0.065% of span.

In the CI run of commit 6296ef3 the offset bench still held 0.60 and 0.75 us
windows, and sample 17 of the 30, whose rings both ran about 20% slow, held
30 transitions in its +FS window where one whole period needs 31. Its windows
now hold 0.80 and 1.00 us, and `signoff sim signoff/vco_adc.toml offset
--corner typ` gave every one of the 30 samples a figure (the magnitude of the
mean plus 3 sigma is 2.43% of span, mean -0.09%, sigma 0.78%). With every
window opened twice as late (`signoff sim records/settled.toml offset
--corner typ --samples 30 --at late=2`) the same 30 samples give 2.29% (mean
-0.06%, sigma 0.74%), so the 3 sigma bounds moved by 0.14 and 0.10% of span,
each within a tenth of the 3% limit.
