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
       plus each ring's fractional phase at the window ends, read with each
       tap's and edge's own delay taken out.
     - Row model_agreement, and the planted fault shorted_degeneration, which
       moves the model's SNDR through the fitted curves.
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

3 Review of the first cut
=========================

The netlists of the first cut and its sign-off figures were reviewed against
the specification, and the revised plan was read again by hand calculation.
The following table gives each failing case with its severity, the fix that
the circuit now carries and the row or run that covers it. Section 5 of the
README gives the figures of each run named here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The whole-converter transient stopped with 'timestep too small' where
       the level shifters fought their load while the rail ramped, where many
       tap channels switched together and at clock edges on vdd_sw.
     - serious
     - Level-restore stages without a latch, on vdd_sw, which stays off until
       a rail-good sensor trips. Odd taps preset to the rail so that no tap
       moves at release. Header gate held hard at vss once vdd_sw is good.
       The convert bench runs in segments and restarts from its last
       accepted point, with a 0.25 ns maximum step.
     - Convert bench (rows wakeup, function, function_typ, power) at typ,
       slow_cold and fast_hot, outside the sign-off for its CPU time.
   * - Untrimmed offset of 7.6 to 8.0% of span (\|mean\| + 3 sigma), two
       thirds of the variance from separate bias outputs for the two stages.
     - serious
     - Each ring sums one drain of each stage, so every term common to one
       stage cancels. Tails, mirrors and the rings' own mirrors are sized
       from an offset budget (doc/offset_budget.rst).
     - Row offset (30 samples at typ), the mismatch record at slow_cold and
       fast_hot, and the budget table.
   * - INL of 0.56 to 0.59% of span. The pair bends with m, which rose from
       0.34 at typ to 0.48 at slow_cold, an output mirror sat in triode and
       the rings' NMOS copy sat at its saturation edge.
     - serious
     - m of 0.23 at typ and 0.30 at slow_cold. Every mirror device at least
       50 mV above saturation at slow_cold, checked in operating points at
       both common modes and both full-scale inputs. Mirror ratios from
       separate unit devices, because the kit's PMOS current does not scale
       with width alone.
     - Row inl at every corner and both common modes.
   * - The supply bench read a leaking power-down switch at fast_hot (2.1%
       of span).
     - serious
     - en follows vdd in the bench, and every block buffers en on vdd before
       any PMOS gate.
     - Row supply_shift at every corner.
   * - The stability bench took its AC operating point in power-down and
       never ran the held rings' light load.
     - moderate
     - Enables flat at their running level before the AC reset, a third
       load point for the held rings, and the load sized with each corner's
       own sheet resistance.
     - Row stability at every corner.
   * - Ring range margin of 0.6% at slow_cold.
     - moderate
     - The ring's diode, NMOS copy and PMOS diode are built from the
       starving devices' own units, so each starving current follows I0 at
       every corner and the ring frequency spreads by about 2 instead of 4.2
       from slow_cold to fast_hot. f0 is re-centred for a lowest ring of at
       least 0.55 MHz and a highest of at most 3.6 MHz.
     - Rows ring_fmin and ring_fmax.
   * - Rings that run at one frequency on a shared rail may pull each other
       into lock.
     - moderate
     - The coupling record times the phase difference of the two rings near
       the offset point after the input has moved them apart. It finds the
       rings locked over 4.8 mV of input. A resistor in each ring's supply
       took that to 0.28 mV but cost the ring range at slow_cold, so it is
       not fitted and the case stays open (doc/failures.rst).
     - make coupling (records/coupling.toml), and row inl, whose mid-scale
       point the pull moves.
   * - The DC rows are taken without the clock, so neither clock current
       nor tap kickback reaches them.
     - moderate
     - None in those benches, which keep their CPU time. The convert bench
       judges the clocked circuit. The model's agreement is taken with the
       clock held low too, because the whole converter costs 15 to 26
       CPU-minutes a simulated microsecond.
     - Row function.
   * - At vcm 0.83 V and +FS a drain held by a plain PMOS diode leaves the
       pair in triode, and at vcm 0.77 V and -FS the lowest source nears the
       tails' saturation.
     - serious
     - NMOS level shift on every drain, the pair at W/L 1 so that its
       sources sit lower at fast_hot_low, and the lowest source at least
       0.27 V above vss at slow_cold. Wide input switches and level shifts
       at W/L 4.5 lift the drains, so the high-input pair device stays out of
       triode at fast_hot_low and vcm 0.83 V.
     - Rows inl and supply_shift at slow_cold and fast_hot_low.
   * - Tail-to-tail mismatch within one stage reaches the drains almost
       whole, and tails large enough for it take microseconds to charge
       from a 0.5 uA bias output.
     - serious
     - Tails of 145 um2 whose gate is a 6 uA diode, fed through a PMOS
       mirror from a cascoded x3 copy of the bias input.
     - Rows offset and wakeup.
   * - m of 0.27 at typ grows to 0.38 at slow_cold.
     - moderate
     - m of 0.23 at typ, 0.30 at slow_cold and 0.18 at fast_hot, with the
       pair at W/L 1 and the tails fed from a cascoded copy of the bias.
     - Rows inl and ring_fmin at slow_cold.
   * - vref/R tails need a loop of their own.
     - moderate
     - Not chosen, so no second loop is built.
     - None needed.
   * - A short run at a small input cannot see a dead zone, and the CPU
       table summed to the whole budget.
     - serious
     - Coupling measured from the phase difference over a long window. The
       CPU table is re-costed from measured runs.
     - make coupling, and the CPU table in doc/cpu_table.rst.
   * - The tuning curve bent most at ff, 1.08 V and 105 C (0.93% of span).
     - serious
     - Headroom rules held at that corner too, which the lock adds as
       fast_hot_low for the tuning rows.
     - Rows inl, ring_fmin, ring_fmax and offset_nominal at fast_hot_low.
   * - The whole-converter transient costs about twenty times its budget.
     - serious
     - Record cut to the wake-up, a few samples at each full-scale input and
       a short mid-scale window, in restartable segments with KLU. The bench
       runs in the sign-off since the review of section 4.
     - The convert bench in CI, and doc/cpu_table.rst.

4 Review of the corners work and the drawn core
===============================================

The landed circuit, its benches and its layout script were reviewed again,
with runs of the whole converter at each corner, a profile of its transient,
a wake-up run of the analog path at slow_cold and tuning runs at further
corners. The following table gives each failing case with its severity, the
fix and the row or run that covers it. README section 1 gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The convert rows stood on the pending list with a reason that blamed
       the sign-off tool, while the cost of the bench kept it out.
     - serious
     - The convert bench is in signoff/vco_adc.toml at its locked corners.
       Its record holds the wake-up, the +FS and -FS counts and the
       mid-scale power window, runs with KLU in segments of at most 700 ns
       and writes only the vectors that its figures read.
     - Rows wakeup, wakeup_fast, function, function_typ and power in CI, and
       doc/cpu_table.rst.
   * - The wake-up figure read the sensed current, 120 to 160 ns ahead of
       the rings' own frequency.
     - serious
     - settle_us is the latest of the rail, the sensed differential current
       and the rings' differential frequency from their own stage delays,
       averaged over one clock period, each within 1% of settled.
     - Rows wakeup and wakeup_fast, and the tests of the measurement.
   * - DC windows opened 150 ns after an input step, before the differential
       frequency had settled.
     - moderate
     - Every window opens after the settling measured at slow_cold and
       covers whole periods of the slower ring. A record with every window
       opened twice as late is kept.
     - Rows inl, offset, offset_nominal, supply_shift, core_fmin and
       function_typ, doc/settled_windows.rst and make convert-late.
   * - Tails, level shifts and sinks were mirrored per stage, which is not
       common-centroid for the way the rings sum them, and the rings sat
       about 0.8 mm apart.
     - moderate
     - Each of these rows holds whole devices in the order Ap An Bp Bn with
       a dummy at each end, so that both rings share the row's centre. The
       rings sit side by side about the core's axis, ring B mirrored from
       ring A. Halves of half the width were tried and dropped, because the
       kit's current does not scale with width.
     - DRC, LVS and the layout fault of signoff/core.toml, and README
       section 1.3.
   * - Offset at slow_cold lay within the spread of its own 30-sample
       estimate.
     - moderate
     - Not changed in this pass. The 2.4% target stands for the mismatch
       record at slow_cold and fast_hot.
     - Row offset at typ, and the mismatch record (make mismatch, rerun on
       commit 8af92a1: 2.90% at slow_cold and 2.59% at fast_hot), on the
       pending list for the target.
   * - The convert bench stalled at slow_cold and neared its restart limit
       at fast_hot.
     - serious
     - KLU at every corner, and a point at the middle of every enable and
       clock edge. The remaining stops fall in the level-restore flips of
       the tap channels and are restarted.
     - The convert bench at its three corners in CI, with its restarts,
       CPU time and peak memory printed.
   * - The stability bench's operating points converged only through
       ngspice's transient fallback at slow_cold.
     - moderate
     - rshunt of 1e12 ohm lets dynamic gmin stepping converge at every
       corner, and the post refuses an AC point that is not the running one
       (en up, rings held, rail and load current within 1% of target).
     - Row stability, with the rail and load current printed for each load.

5 Review of the decimator at the block rate
===========================================

The decimator's integrators were moved from the 10 MHz clock to the block
rate of four clocks behind a boxcar-cube prefilter, which changes the plan, so
the change was reviewed by a reviewer who had no part in it, from the
requirements and the changed design. The equivalence with a direct-form
sinc3 by 64 held bit for bit in Icarus on the RTL, the Yosys netlist and the
routed netlist with its SDF delays at the slow and fast corners, over random,
full-scale, alternating and reset-interrupted step sequences. The clock gates'
enables come from registers of the same clock through each gate's latch, with
at least 0.13 ns of gating hold slack at the fast corner. The following table
gives the failing cases.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The wake hold counted 10 clocks from rst_n, which the taps release
       0.35 to 0.55 us after en, so the first valid word left 20.5 to 20.7 us
       after en against the plan's 20.2 us (1 us of settling and 19.2 us).
       The clock-rate design had the same hold.
     - minor
     - A hold of 6 clocks from rst_n. The first integrated step covers the
       clock period that ends 1.0 to 1.2 us after en, after the analog path
       has settled at every corner (0.78 us at slow_cold), and the first
       valid word leaves at edge 198, 20.1 to 20.3 us after en.
     - Row logic_bench (first word at edge 198, none before), and the
       convert bench's settle_us at every corner.
   * - The decimator's description named six clock gates, where the design
       has five, and gave the first valid word's steps as 11 to 202, where
       the filter's 190 taps take steps 13 to 202.
     - minor
     - Corrected, for the hold of 6 clocks (steps 9 to 198).
     - Decimator description, section 2.
