.. ============================================================================
.. design_review.rst  Review of the vco_adc plan
.. ============================================================================

1 Design review
===============

The plan was reviewed before any circuit was designed, by reading and hand
calculation against the specification and its locked limits. One figure was
measured instead of estimated, the leakage of the kit's registers at
fast_hot. Every finding changed the plan. The following table lists each
failing case with its severity, the fix that the plan now carries, and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - One scale factor for f0 and the full-scale swing put ring B at -FS
       near 0.44 to 0.56 MHz at slow_cold and ring A above 4 MHz at
       fast_hot. A strong-inversion bias made it worse, and a depth of 0.57
       left the v2i alone with 0.40 to 0.54% of span INL.
     - serious
     - Weak-inversion bias with Rb of the same rppd as Rs, depth m = 1/3 at
       f0 = 1.8 MHz, and separate corner factors for I0, Gm and C. Tails fed
       from vref through an rppd matched to Rs if a margin falls under 10%.
     - Rows ring_fmin, ring_fmax and inl at every corner and both common
       modes (tuning bench). Crossing runs outside CI.
   * - The 60 tap registers and 30 XOR gates leak 2.6 to 3.8 uA at fast_hot,
       before the decimator's registers, against a 2 uA power-down row.
     - serious
     - Two stacked PMOS headers switched by en make vdd_sw for the level
       shifters, registers, XOR gates and the decimator. Flags are clamped
       low and the register reset is released after vdd_sw is up.
     - Row powerdown at fast_hot (powerdown bench, whole converter).
   * - A 10 pF rail charged by a pass device sized for the rings' 4 to 6 uA
       takes 1.7 us to wake at slow_cold, and settles slowly.
     - serious
     - cap_cmim of at most 5 pF, and a pass device and OTA swing that give
       at least 11 uA above the load at slow_cold.
     - Rows wakeup and stability at slow_cold (convert and stability
       benches), stretch row wakeup_fast.
   * - The registers' clock energy and the decimator were missing from the
       power budget.
     - moderate
     - Taps budgeted at 27 uA, the five blocks at 103 uW, the decimator at
       50 uW with its comb section clock-gated.
     - Row power (convert bench). The decimator's budget is added to the
       figure until its routed netlist exists.
   * - Tuning windows shorter than one period of the slower ring, partial
       windows in the offset bench, and a sign-off over its CPU budget.
     - moderate
     - Every DC frequency is taken over whole periods from all 30 tap
       crossings, with windows sized at the slowest corner. The offset bench
       measures mid-scale and +FS only.
     - CPU time of each bench in the CI log. A halved-step run of each
       frequency figure.
   * - Model agreement taken from the fit points, or from counted flags whose
       quantization alone is twice the row.
     - moderate
     - Five inputs that are not fit points, scored as counted transitions
       plus each ring's fractional phase at the window ends.
     - Row model_agreement, and a planted fault that must move the model's
       SNDR. Not built yet.
   * - An AC operating point of a ring sits at every stage's trip point and
       draws many times its running current, so the loop margin is taken at
       the wrong load.
     - moderate
     - The rail current is measured with the rings running, then the rings
       are stopped and a kit rppd carries that current while the loop is
       opened at fb.
     - Row stability at every corner (stability bench).
   * - Device-current probes do not survive extraction, and a mirror gate
       voltage is a poor 1% measure of its current.
     - moderate
     - A 10 kOhm rppd sense resistor in each tuning path, both ends on named
       nets.
     - Row wakeup (convert bench), later on the extracted core.
   * - A start-up branch that stays on feeds both the transient and the
       operating-point current, so their ratio still reads 1.00.
     - moderate
     - The start-up bench also prints the branch current as a share of the
       bias current, and finds the operating point with .nodeset at the
       running point.
     - Row startup, the printed branch_pct, and the planted dead-branch
       fault.

The three serious findings were checked at their own corners on the
schematic. The sign-off run of commit 52d5c08 gave a lowest ring frequency of
0.503 MHz at slow_cold, so the range holds with 0.6% of margin, while INL
there is 0.589% of span and misses its row. The same run gave 0.303 uA of
power-down current at fast_hot. The rail woke to within 1% in 0.42 us at
slow_cold in the stability bench's transient (`signoff sim` of that bench at
slow_cold, its record measured with `python3 -m measure.post stability`). The
wake-up row itself has no figure yet, because the convert bench does not run
through.

2 Second review
===============

A second reading of the plan and the specification found four more cases.
Nothing was simulated for the review itself. The following table gives each
case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At wake-up every stage of a ring sees a low input, so one or three
       edges can survive, and three edges run the ring at three times its
       frequency.
     - serious
     - The even taps are clamped low until the rail passes about 0.5 V, with
       matching dummy devices on the odd taps, so release launches exactly
       one edge.
     - Every ring bench. The measurement refuses any tap sequence that is
       not a single edge walking the ring, so a run with several edges fails.
   * - No reset reaches the decimator, whose registers power up in random
       states on vdd_sw.
     - serious
     - The taps block makes rst_n from en and a supply-good detector on
       vdd_sw, releases it on the second rising clock edge, and brings it out
       of taps and vco_adc.
     - The decimator and its reset test are not built yet.
   * - The power row is judged on the transistor bench alone, which leaves
       out the decimator.
     - moderate
     - The convert bench adds the decimator's 50 uW budget to its figure
       until the routed decimator's own power replaces it.
     - Row power (convert bench).
   * - Offset under mismatch is drawn at typ only, though the depth m falls
       to about 0.27 at fast_hot, where the same mismatch gives a larger
       share of span.
     - moderate
     - Mismatch samples at slow_cold and fast_hot as well.
     - Open, on the pending list.
