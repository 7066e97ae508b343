.. ============================================================================
.. failures.rst  Design failures met on the way
.. ============================================================================

1 Design failures
=================

Each entry gives what failed, its cause and its fix. Figures come from block
simulations in ngspice at the corner named.

1.1 Bias
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bias output moved 1.4% for a 100 mV supply step at typ.
     - Subthreshold drain conductance of XM2, 1.2% per 100 mV alone and still
       0.6% at L = 8 um.
     - NMOS cascode XMc2 on XM2, biased by the narrow diode XMc1 so that XM2
       stays saturated at fast_hot.
   * - Power-down leakage of 246 nA at fast_hot.
     - The start-up sense device (137 nA), the XMc2 and XM2 stack (84 nA) and
       the enable inverter.
     - Foot switch under the sense device, series switch XMcut, minimum-size
       enable inverter. 45 nA after the fix.
   * - Start-up branch left 11 nA flowing at fast_hot.
     - The kick device's source sat at vss.
     - The kick current returns into the loop through an en switch.
   * - Start-up took 0.4 to 0.5 us.
     - Weak pull-up and 10 um^2 of gate on ncas.
     - Sense node held at vdd in power-down, smaller XMc1, core current raised
       to 1 uA and PMOS channels shortened to 2 um. The supply sensitivity at
       slow_cold rose to 0.92% per 100 mV as a result.
   * - No start within 0.2 us at slow_cold when vdd and en rise together in
       10 ns (current_ratio -0.0025 at 0.2 us).
     - The sense node was precharged only while en was low with vdd up, so the
       kick never fired at power-on, and the kick returned into ncas, which
       clamped pgate near 0.6 V and gave only 30 to 100 nA.
     - cap_cmim XCramp from vdd to the sense node, and the kick returned into
       ngate. All three start-up cases now settle within 0.08 us.
   * - Apparent settling errors of a few percent.
     - Trapezoidal integration rang on ammeter currents by 3.4% a step.
     - Every bench uses Gear integration.
   * - Bias ran 7.9% low at 1.32 V in the supply bench at fast_hot.
     - en came from a lower supply than vdd, so the PMOS switches XMoffp and
       XMoffs saw 0.24 V of gate drive, about the threshold at ff and 105 C,
       and conducted.
     - A second minimum inverter on vdd gives en_buffered, which drives both
       PMOS switches. Power-down current 0.323 uA at fast_hot (0.320 uA
       before), and start-up reaches its current at slow_cold and fast_hot.
   * - The rings' frequency settled late at slow_cold after wake-up at +FS:
       the difference of the two rings within 1% at 0.783 us, each ring
       alone at 0.839 and 0.890 us, the sensed differential current at
       0.738 us, in a wake-up check of the analog path at +FS on the circuit of commit c20ecd1 with the core extracted (a scratch bench, not kept). typ gave 0.604 us and fast_hot
       0.644 us for the difference.
     - The V-to-I tail gates (about 5 pF on the 6 uA driver) began to rise
       only 110 ns after en and reached their level near 400 ns. Until then
       the drain mirror gates, which their own wake-up burst lifts to about
       0.65 V, came down only through the 1.5 uA sinks, both gates of a
       stage together, so the low side's current overshot to twice its
       value near 0.52 us. The tune nodes then followed with their own C/gm
       of 100 to 170 ns.
     - Open. A boost of the V-to-I bias inputs by about twice the bias
       output for a short time after en, ended by a timer charged from a
       small copy of the core current, gave 0.699, 0.575 and 0.691 us for
       the rings' difference at typ, slow_cold and fast_hot in the same
       check, so typ and fast_hot settled up to 95 ns later, and it cost
       29 nA of power-down current at fast_hot before its timer inverter was
       made minimum size. Timers of 35, 120 and 250 fF and one to three
       added units gave 0.60 to 0.93 us at slow_cold and 0.44 to 0.70 us at
       typ. Ideal current pulses into the same inputs (2 uA for 100 or
       150 ns, 1 uA for 50 or 100 ns, 0.5 uA for 25 to 200 ns, 0.25 uA for
       100 or 300 ns, a scratch copy) overcharged the tune nodes when long or
       strong (0.83 to 0.87 us at slow_cold), and 0.5 uA for 75 ns gave
       0.552 us at slow_cold but 0.688 us at typ and 0.728 us at fast_hot.
       None is fitted, because the convert bench of the sign-off reads
       0.78 us at slow_cold without a boost (README section 1.1).

1.2 Regulator
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Regulator leaks 82 nA at fast_hot with en low.
     - Subthreshold leakage of the 20 um pass device into the rail pull-down.
     - Open. A longer pass device is the candidate fix.
   * - XMoffd and XMoffm conducted when en came from a supply below vdd.
     - Their gates took the raw en.
     - They take en_buffered from a second minimum inverter on vdd.
   * - Phase margin 41.6 degrees at slow_cold and 46.6 degrees at typ with the
       held rings' load of 2.3 and 3.6 uA.
     - The 10 kOhm nulling resistor was below 1/gm of the pass device at such
       a load, so the compensation zero lay in the right half plane.
     - XRz of 200 squares (about 50 kOhm). Over the three corners the worst
       load then gives 84 to 86 degrees. With a fixed 2.3 uA load the margin
       is 66 degrees at slow_cold, 57 at typ and 53 at fast_hot, where the
       held rings draw about 9 uA. With the same analog path the rail
       settles to 1% 0.48 us after en at slow_cold (0.50 us before) and
       0.31 us at fast_hot (0.27 us before).
   * - The rings were reported to run 8 to 26% fast while the rail overshot
       during wake-up at light load.
     - In a wake-up check of the analog path at +FS on the circuit of commit c20ecd1 with the core extracted (a scratch bench, not kept) the rail does not overshoot. Its peak is 0.8500,
       0.8510 and 0.8502 V at typ, slow_cold and fast_hot against 0.849 V
       settled, and at slow_cold it sags by 1.2% for about 150 ns when the
       rings start. Each ring's first edge comes 120 to 170 ns after the
       rail passes 0.5 V, when the rail is already at 0.82 to 0.84 V. The
       rings' early excess (up to 27% in ring B at slow_cold) comes from
       their tune nodes and PMOS diodes, not from the rail.
     - None in the regulator.

1.3 V-to-I stages and rings
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Input pair in triode at slow_cold, vcm 0.83 V, +FS.
     - A plain PMOS diode as the mirror input put drain_p 50 mV above the
       pair's triode edge.
     - An NMOS level shifter holds drain_p about 0.3 V above the mirror gate.
   * - Tuning current 30% low 3 us after en.
     - The level-shifted mirror gate was pulled to vdd in power-down and a
       0.25 uA sink had to slew 2 pF down.
     - Gate held low in power-down, with PMOS en switches in series with both
       mirror devices.
   * - ibias at 90% of its final value 1 us after en.
     - 3.5 pF of tail-mirror gate on a node fed by 0.5 uA.
     - Smaller tail mirror, at some cost in matching.
   * - 9 uA of power-down current at fast_hot.
     - The pair's sources were pulled to vdd in power-down, so the pair
       conducted backwards into the level shifter.
     - Sources and drain_p pulled to vss, drain_n load switched by en. 0.28 uA
       for the whole core after the fix.
   * - Rings released before the rail was usable.
     - The rail sensor tripped at 0.16 V at fast_hot.
     - Sense NMOS of 0.15/10 um, trip point now 0.46 to 0.55 V.
   * - INL of 0.38% of span at typ against a 0.25% design target.
     - The ring's frequency rises less than in proportion to its tuning
       current. Stronger inverters did not help.
     - Open.
   * - Tuning current settled in more than 1 us after a -FS to +FS step, so
       the supply bench read a 10% shift of span at typ and the tuning curve
       lagged on its way up.
     - The 2.6 pF mirror gate was pulled down only by a 0.15 uA sink, and the
       mirror's own time constant was 70 to 80 ns.
     - Shorter mirror (34 um^2 of gate instead of 192 um^2) and a 0.68 uA
       sink, tails trimmed to keep I0 near 2 uA. Steps settle to 1% in 90 to
       161 ns. The single-ended DC linearity of the current got worse and
       the down step at fast_hot still takes 161 ns. Both are open.
   * - A second pull-down on the mirror gate made the up step take 873 ns
       at slow_cold.
     - Its gate node sat at 0.01 V.
     - Dropped.
   * - Mismatch samples all equal.
     - A second seed option after the kit header's own was ignored.
     - One header per seed, with its seed line replaced.
   * - Mirror ratio of 0.42 instead of 0.2 between a 36 um and a 7.2 um
       wide PMOS of equal length, so each ring ran on twice its current.
     - The kit's PMOS current does not scale with width alone (5.4 uA and
       2.2 uA at the same bias for 36 and 7.2 um).
     - Every mirror is built from separate units of one device, ten at the
       input and four at the output of each drain mirror.
   * - Pair in triode at fast_hot_low, vcm 0.83 V, +FS, mirror input 38 mV
       into triode at typ.
     - At 1.08 V the stack of mirror input, pair and source leaves no room
       for a weak-inversion pair whose source follows the input to 0.71 V.
     - Pair at W/L 1 (8 by 8 um), so that its source sits near 0.58 V there,
       and a wider level shift that leaves the mirror input 0.2 V. Every
       mirror device then keeps at least 82 mV above saturation at
       slow_cold, and the drain stays at least 0.22 V above its source.
   * - The rings' NMOS copy 100 mV into triode at typ after the ring mirror
       went to W/L 0.15 for matching.
     - Its drain is the rail less the PMOS diode's gate drive, about 0.35 V,
       while W/L 0.15 needs 0.34 V at 4 uA.
     - Ring NMOS mirror at W/L 0.5 and the PMOS diode at W/L 8 (32 by 4 um),
       which leaves the copy 65 to 150 mV above saturation.
   * - Offset of -1.0% and INL of 0.9% of span at typ in the tuning bench
       with a 0.15 uA level-shift sink.
     - A falling mirror gate was pulled down by the sink alone, so a
       full-scale step settled in about 1.5 us and every window read the
       curve of the previous input.
     - 1 uA sink with a level shift of W/L 18, so that the shift stays near
       0.2 V. A full-scale step settles within about 0.5 us at typ and
       slow_cold.
   * - Power-down current of 1.50 uA at fast_hot, against 0.32 uA before the
       stages were rebuilt.
     - Gate leakage of the drain mirrors' 48 units, about 9.5 nA each with
       the gate held at vss and the source at vdd, and 88 nA through the
       tail driver's PMOS.
     - The tail driver's gate is pulled to vdd in power-down. The mirror
       gates stay at vss for a fast wake-up, and their leakage stands in the
       1.38 uA that the powerdown bench now reads.
   * - Rail ripple of 16 mV peak to peak at slow_cold with 4 uA rings.
     - Each ring draws its current from the rail only while a rising edge is
       in progress, at 15 times the ring frequency, beyond the regulator.
     - Rail capacitor from 3 to 5 pF, the most the regulator's budget
       allows: 10 mV peak to peak at slow_cold and 5 mV at fast_hot.
   * - supply_shift of 0.99% of span at slow_cold.
     - The tail driver's NMOS copy had its drain on a PMOS diode from vdd, so
       its drain moved with the supply and its current rose 3.3% per 100 mV.
     - The copy is cascoded from a stacked input diode. The tuning currents
       then move 2.1 and 3.5% per 100 mV at slow_cold, mostly through the
       bias block's own output.
   * - Wake-up of the tuning current took 1.56 us at slow_cold when the bias
       block fed the tail diodes with 6 uA directly.
     - Twelve copies of the bias output on pgate slowed the bias start-up to
       0.38 us, and the drain mirrors' gates rose while the tails were off,
       then had to slew down through the 1 uA sinks.
     - Dropped. The stage's own cascoded copy and PMOS mirror feed the tail
       diode, and the rail and tuning current settle within 0.60 and 0.70 us
       at slow_cold.
   * - The two rings locked over 4.2 mV of input near mid-scale at typ
       (coupling record) and the tuning bench's mid-scale point moved by up
       to 0.6% of span, which dominates its INL.
     - Both rings share the rail, whose ripple from each ring's rising edges
       pulls the other ring.
     - A 10 kOhm rppd in each ring's supply took the lock range to 0.28 mV.
       Its drop of up to 70 mV then put the rings' NMOS copy in triode at
       fast_hot, and the mirror widened for headroom (NMOS W/L 1, PMOS W/L
       20 with the starving devices at L = 0.75 um) spread the rings' centre
       frequency by 4.9 from slow_cold to fast_hot, so ring B fell to 0.40
       MHz at slow_cold. 6 kOhm left a lock range of 2.9 mV. The filters are
       not fitted. With the rings rebuilt on composite diodes (below), each
       stage's rising current fell from about twice I0 to I0, and the
       coupling record at typ reads a lock range of 0.064 mV with the rings
       unlocked.
   * - function_typ of 3.95 LSB at typ against at least 4 (convert bench).
     - m of 0.20 at typ, chosen so that the ring range holds at slow_cold
       and fast_hot, leaves a span of about 4 counts, and eight to ten
       samples at each full scale read it to within a quarter count.
     - Open. m of 0.25 at typ (shorter degeneration bars) was run only
       together with the ring supply filters, which are not fitted.
   * - Tuning bench windows too short for the slower ring at slow_cold.
     - The slower ring runs near 0.5 to 0.6 MHz at slow_cold towards -FS,
       a period of up to 2 us, longer than the shortest windows of 1.25 us.
     - Windows of at least 1.7 us at every input (19.7 us in all). The
       mismatch record at slow_cold and fast_hot uses the offset bench with
       longer windows (benches/offset_long.sp).
   * - INL of 0.543% of span at fast_hot_low, vcm 0.83 V, as a smooth
       compression towards both full scales (the tuning currents alone gave
       0.538% in a DC sweep).
     - The high-input pair device sat 55 mV inside triode at +FS. Its drain
       was only 0.12 V above the mirror gate at 105 C, and the 2 um input
       switch dropped 87 mV of the mirror's headroom.
     - Input switches 8 um wide and level shifts at W/L 3 (9 by 3 um). The
       pair then kept 16 mV above saturation there, and the DC sweep's INL
       fell to 0.09%. The level shifts are now W/L 4.5 at 1.5 uA (next
       entry but one).
   * - Ring frequency spread of 4.2 from slow_cold to fast_hot at mid-scale,
       which held m to 0.20 at typ and so left function_typ (3.95 LSB),
       offset (3.17%) and INL at typ (0.497%, from the rings' pull at
       mid-scale) close to or past their limits.
     - The falling current of each stage was 0.33 of I0 at slow_cold, 0.55
       at typ and 0.73 at fast_hot (DC check of one starving device against
       the diode). The kit's current at L = 3 um does not follow that of the
       8.5 by 17 um diode over corners, nor does a wide device follow a
       narrow one.
     - The diode and its NMOS copy are six rows in series of six starving
       units each, and the PMOS diode four rows of four PMOS starving units.
       Each starving current then equals I0 within 3% at every corner, the
       spread fell to about 2 and m rose to 0.26 at typ (degeneration of 22
       instead of 33 um) with 8.4 um load capacitors.
   * - Wake-up of the differential tuning current of 1.20 us at slow_cold
       and 0.74 us at typ on the extracted core (1.06 and 0.43 us before the
       two changes above), in a 1.6 us wake-up check of the analog path at
       +FS.
     - At wake-up each mirror gate overshoots, which turns its mirror almost
       off, and then only the 1 uA sink pulls it back down across the 4 pF
       of 13 mirror units and their wiring. The differential current stays
       near zero meanwhile.
     - Mirror units of 5 by 6 um instead of 5 by 8.6 um (a third less gate),
       sinks of 1.5 uA (8.4 by 14 um) and level shifts of W/L 4.5 (13.5 by
       3 um) for the same shift. The same check gives 0.74 us at slow_cold
       and 0.53 us at typ. The pair keeps 45 mV above saturation at
       fast_hot_low and the mirror inputs 61 mV at slow_cold (DC operating
       points of the schematic). The shorter units copy about 10% more
       current through their output conductance, so I0 is 5.0 uA and m 0.23
       at typ. A level shift of 3 by 1 um, tried first, shifted 60 mV more
       than the 3 um long device and left the mirror inputs 3 mV above
       saturation at slow_cold, so it was dropped.
   * - The rings' frequency lags the sensed tuning current by 45 to 280 ns
       after wake-up (a wake-up check of the analog path at +FS on the circuit of commit c20ecd1 with the core extracted (a scratch bench, not kept)). At typ and fast_hot the lag sets the
       wake-up: the current settles at 0.524 and 0.362 us, the rings'
       difference at 0.604 and 0.644 us.
     - The drain mirrors wake with their gates at vss, and their burst lifts
       each tune node (3.6 pF of diode, NMOS copy and fifteen starving
       gates) past its settled voltage within 50 ns, by 0.12 to 0.17 V at
       typ and 0.17 to 0.23 V at fast_hot. The node then relaxes with its
       C/gm of 100 to 170 ns, so a 1% frequency takes about five of them.
     - Open. The ring's NMOS units at 1 by 2 um instead of 1.5 by 3 um (the
       same W/L on 0.44 of the gate) settled the rings' difference at
       0.627, 0.845 and 0.342 us at typ, slow_cold and fast_hot in the same
       check, but the offset budget's sigma rose from 0.73 to 0.92% of span
       (make budget, schematic), so it was not kept. At a fixed current and
       inversion level the tune node's C/gm times the variance of the ring's
       own devices is fixed.

1.4 Tap detectors
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Twice the expected header drop.
     - One 100 um finger.
     - Six fingers of 40 um.
   * - Headers leaked 188 nA at fast_hot.
     - 5 um fingers of sg13_lv_pmos leak about seven times more per drive.
     - 40 um fingers, 25 nA for the pair.
   * - Long-channel NMOS switches leaked more than short ones at fast_hot
       (10.8 nA against 1.1 nA).
     - Observed in the kit's models at ff and 105 C.
     - Minimum L on every device that is off in power-down.
   * - Flags and rst_n glitched to about 0.4 V while vdd_sw ramped.
     - The kit registers and XOR gates are undefined until their supply is
       up, and the clamps followed en.
     - The flag clamps follow the inverse of rst_n.
   * - Every transient of the block stopped with 'timestep too small'.
     - The vdd_sw decoupling was a MOS gate capacitor. Runs with a MIM
       capacitor in its place go through.
     - cap_cmim of 30 x 30 um on vdd_sw.
   * - Flags lost or shifted when a data edge lands about 2 ns before a
       clock edge.
     - The 1 ns maximum time step. A 0.2 ns step gives the right flag, and
       so does a single channel with the same edge.
     - None in the circuit. The convert bench's missed count allows a guard
       of 10 ns at each window boundary only.
   * - Tap detector supply current 14.05 uA a block at 1.8 MHz against a
       13.5 uA budget.
     - Clock energy of the kit registers.
     - Open.
   * - The cross-coupled level shifters fought their loads while the rail
       ramped, with the low node at -0.13 V and about 300 uA from vdd at
       typ, and the whole-converter transient stopped there.
     - A pull-down driven from a rail below about 0.77 V cannot overpower
       the cross-coupled load.
     - An inverter on vdd_sw with a stacked pull-up takes the rail-level
       signal, with no latch to fight. Its crowbar current with 0.85 V at
       the input is 21 nA at typ and 1.7 uA at ff, 1.32 V, 105 C (DC runs
       of one stage). The rail buffer before it was dropped, because the
       XOR flags a change of either polarity.
   * - vdd_sw drooped about 45 mV at each clock edge.
     - The header gate was held only by a weak stack and followed vdd_sw.
     - Once power_good is up, the header gate is tied to vss by a strong
       pair in series with an en switch.
   * - Every tap channel of a ring crossed its level-restore trip at the same
       instant, first as the rail ramped through about 0.5 V and again when
       the odd taps rose together on the arrival of the tuning current. The
       whole-converter transient stopped at each such instant (254, 329 ns
       at typ).
     - vdd_sw was up before the rail, and the odd taps were left to their
       starved stages while the ring was held.
     - The odd taps are preset to the rail while the even taps are clamped
       low, and the headers wait for a rail-good sensor on vdd (trip 0.52 to
       0.73 V in DC runs at the corners, above the rings' release). The
       typ transient then ran through the wake-up to 550 ns without a stop.

1.5 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The stability bench measured almost no rail current and a rail that
       drifted 40 mV above its setting.
     - The bench's load rppd was sized for 1 nA during the transient, a
       length out of the model's range, and the 1 F injection capacitor held
       fb at its starting voltage.
     - The load's far end sits at vref while the rings run, and the loop is
       broken by a series source at fb.
   * - The whole converter stops with 'timestep too small' between 0.15 and
       0.73 us after en at typ, whatever the tolerances (reltol 1e-3 to
       1e-5, abstol, vntol, chgtol, itl4), integration method (Gear of first
       and second order, trapezoidal), maximum step, gmin, rshunt or cshunt.
     - The kit's PSP and rppd models have no Newton limiting, and ngspice
       retries a rejected step from the diverged iterate, so one step that
       diverges ends the run. The solution is NaN at the stop, and the node
       named in the message is only the first of the matrix. In the saved
       runs every stop fell where many tap channels crossed a trip together
       (see the tap detectors above), or where one level-restore stage
       flipped inside a single 1 ns step, most often at a clock edge. With
       vdd_sw forced by an ideal source a 100 ns stretch of the running
       converter went through, and with the real vdd_sw it stopped after
       22 to 95 ns whatever its decoupling (1.35 pF, 43 pF, an ideal
       capacitor), headers (or a resistor in their place), supply detector,
       itl4 (50, 200) or rshunt (1e9 to 1e12 ohm).
     - The channels' sequencing fixes above, a maximum step of 0.25 ns,
       which ran the same stretch through with the same number of Newton
       iterations (2698 against 2697 at 1 ns with the ideal vdd_sw), and a
       convert bench that runs in segments. After a stop it restarts from
       the last accepted point with every node held by .ic, 10 ps steps for
       2 ns, then its own step. A restart took the run through every event
       at which it had stopped.
   * - The whole-converter transient costs about an hour of one core a
       corner, so its three corners do not fit the sign-off's CPU budget
       beside the other benches.
     - About 3000 PSP devices (60 kit registers, 30 XOR gates, two rings and
       the analog path) at 0.17 ns mean step and 4.7 Newton iterations a
       step, about 37 ms an iteration: 16.5 CPU-minutes per simulated
       microsecond of running converter at typ (100 ns test), more at
       fast_hot. Neither reltol 1e-3 (more iterations a step and a stop
       within 58 ns) nor trapezoidal integration (a stop after 1 ns) was
       cheaper.
     - Open. The record is cut to the wake-up, eight samples at each full
       scale and three clock periods at mid-scale (3.16 us). The bench runs
       outside the sign-off and CI, with make convert, and its rows stay on
       the pending list.
   * - The first full convert run at typ gave no figure: seven samples at
       -FS where eight are needed.
     - The -FS step at 1650 ns ended its 150 ns settling time 0.5 ns after
       a clock edge, so that edge did not count.
     - The step moved to 1630 ns, and a test now builds a record with the
       deck's own steps, clock and length and an early and a late reset
       release.
   * - The convert run of the CI check reached the end of its record and
       then failed as a segment that ended early without a stop message.
     - The segment runner wrote each segment's length to six digits, so the
       last segment of a restarted run ended up to a few picoseconds short
       of the record's end.
     - The length is written to twelve digits and a segment counts as whole
       within 1 ps of its end, with tests of both.
   * - Tuning and supply benches gave no figure at slow_cold.
     - Their windows held fewer than the 31 transitions of one whole period
       of the slowest ring, which runs near 0.5 MHz at -FS there.
     - Windows of 2.6 us at full scale, shorter towards mid-scale.
   * - The stability bench gave no figure at slow_cold.
     - Gmin and source stepping failed after the reset, and the fallback
       transient operating point evaluated each PWL source at time zero,
       where en and ring_en were low, so the AC point was the power-down
       state. Nodesets at the running bias did not help.
     - Before the reset, alterparam makes both enables flat at their level
       in the PWL as well as at DC. Gmin stepping then converges at every
       corner to the running point (rail 0.850 V, bias running), which the
       bench prints, and the nodesets were dropped.
   * - CI failed on a sign-off that ended SIGNOFF OPEN.
     - The Makefile expected the verdict alone on the last line, which also
       carries a summary.
     - The check accepts the verdict followed by its summary.
   * - supply_shift of 2.14% of span at fast_hot.
     - The supply bench held en at 1.08 V while vdd stepped to 1.32 V, so the
       PMOS switches gated by en conducted.
     - en follows every supply step with a 1 ns edge, and every block
       buffers en on vdd before its PMOS gates.
   * - The stability bench's load rppd was up to 10% off its current.
     - One sheet resistance of 260 ohm served every corner. A DC run at
       0.85 V gives 257 ohm at typ, 280 ohm at wcs and -40 C and 235 ohm at
       bcs and 105 C.
     - A 1000 um rppd at vref in the first transient gives the corner's own
       sheet, and the operating point of each AC run prints the load's
       current, within 0.2% of its target.
   * - The held rings' rail current read -9 uA.
     - The load's far end sat at vref during the transient, so the load fed
       up to 9 uA into the rail while it ramped, which also hastened the
       rail's wake-up.
     - The far end follows the rail through a controlled source while the
       rings run and returns to ground for the AC runs.
   * - ring_en low could not stand for the held rings.
     - It also stops the tuning currents. The rail then carried 6 nA and rose
       to 0.93 V at typ, out of regulation.
     - The held current is the rail current while the rail rises through 20
       to 40% of vref during wake-up, below the rings' release.
   * - The convert bench stalled at slow_cold in its first segment, about
       1.5 s a Newton iteration.
     - Sparse 1.3's pivot order fills its factors at -40 C with the whole
       converter.
     - `.options klu` in the convert deck. KLU cannot take .ic on a node
       that a voltage source drives, so a restart leaves those nodes out.
       On commit 9742bde the slow_cold run took 36.5 CPU-minutes for 3.76 us
       with 5 restarts.
   * - The convert bench stopped at nearly every clock edge at fast_hot,
       0.375 ns into the rising edge.
     - After the breakpoint at the start of each edge ngspice shrinks its
       step and then doubles it, so the step had grown back to 0.25 ns by
       the middle of the edge, where the clock buffers switch.
     - Each enable and clock edge has a point at its middle. The stops then
       left the clock edges, but did not go away: 16 restarts in 3.76 us at
       fast_hot, 7 at typ and 5 at slow_cold (commit 9742bde, loaded
       machine). Each stop falls in a level-restore flip of a tap channel,
       the node that moves most in the last accepted steps being shift_n or
       tap_n of one channel.
   * - A 200 ns stretch of the running converter at typ from 1214 ns,
       restarted at other settings, stopped sooner and cost more.
     - With a 1 ns maximum step it stopped after 50 ns (60 s), with reltol
       1e-3 after 103 ns (102 s). The sign-off settings ran the 200 ns
       through in 165 s.
     - None. The bench keeps a 0.25 ns maximum step and reltol 1e-4.
   * - A 15-channel taps block driven by ideal ring-like taps at fast_hot
       (ff, 1.32 V, 105 C) stopped after 999 ns at a 0.25 ns maximum step
       and after 656 ns at 1 ns.
     - The level-restore stage fights its stacked pull-up, which a rail-level
       gate leaves partly on at fast_hot, and the kit's models have no
       Newton limiting.
     - Open. A single pull-up of 0.3 by 0.26 um stopped after 313 ns, one of
       0.3 by 0.5 um after 803 ns, and a cross-coupled shifter with a second
       rail inverter after 303 ns in the same test. The restarts stand in.
   * - The wake-up of the rings' differential frequency read 1.41 us at
       slow_cold from runs of three stage delays.
     - Single stage delays move by 1 to 3% where a clock edge or a restart
       meets a tap edge. The clock kicks back into the taps, and the 10 ps
       steps of a restart give other stage delays than 0.25 ns steps. A
       restart 2 ns before the stop gave the same delays as one at the stop.
     - The runs' frequency is averaged over one clock period. The same
       records then read 0.61 us at typ, 0.78 us at slow_cold and 0.63 us at
       fast_hot.
   * - The wake-up measurement refused the slow_cold record: ring edge jumps
       from tap 7 to tap 9.
     - The odd taps are preset to the rail while it ramps, so they cross the
       threshold together before the ring runs.
     - Ring edges are read from the time the rail reaches 90% of its
       settled value.
   * - The DC windows of the tuning, offset, supply and core benches read
       the rings before they had settled. At slow_cold the tuning bench gave
       INL of 0.174% of span and an offset of -0.089%, against 0.119% and
       0.028% from windows opened after settling.
     - Each window opened 150 ns after its input step (300 ns in the supply
       bench), sized by the tuning current, while ring A minus ring B takes
       0.56 to 0.81 us after a step and 1.08 us after en to come within 0.1%
       of span (measure.settling on the benches' own records).
     - Every window opens past the settling of its step kind at every corner
       measured and holds 1.1 periods of the slower ring at slow_cold (1.2
       at typ in the offset bench). Opened twice as late, no figure moves by
       a tenth of its limit (Settled DC windows, section 1.3).
   * - At slow_cold the stability bench's AC operating points converged only
       through ngspice's transient fallback, six times a run.
     - With the rings stopped, dynamic and true gmin stepping and source
       stepping all failed at -40 C. typ and fast_hot converged by dynamic
       gmin stepping. The cause was not isolated.
     - rshunt of 1e12 ohm on every node. Dynamic gmin stepping then converges
       at every corner, the rail, load current and phase margin move by less
       than 1 uV, 0.1 nA and 0.001 deg, and the slow_cold run takes 87
       CPU-seconds instead of 152. The post also checks that each AC point has en up,
       ring_en low, the rail within 1% of vref and the load within 1% of its
       measured current, and prints the rail and load.

1.6 Layout
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - LVS found no rppd in the drawn core.
     - Magic writes no EXTBlock (111/0) over rppd bodies, and the kit's deck
       takes a resistor without it for no device.
     - After the GDS is written, the layout script adds EXTBlock over each
       resistor body and its poly heads with 0.18 um to spare.
   * - pSD.i and pSD.j in the kit's maximal deck at every transistor.
     - With only the bottom gate contact drawn, Magic's MOS generator places
       the guard ring so close that the implant no longer encloses the gate.
     - Every transistor is generated with 1 um from its core to the guard
       ring's contact row.
   * - V1.b, M1.b and Metal1 area errors at every device with W under
       0.58 um or L under 0.42 um.
     - The generator's gate Via1 and its source and drain Via1 land 0.19 um
       apart there, below the 0.22 um of V1.b.
     - Such devices are generated without Via1, and the script draws its own
       Via1 0.3 um out from each contact on a Metal1 strip.
   * - V1.c at every Via1 drawn by the script.
     - A 0.2 um Via1 square in Magic leaves 5 nm of Metal1 around the cut,
       and the deck asks for 10 nm.
     - Each such Via1 sits on a 0.3 um Metal1 pad.
   * - The extracted core's lowest ring frequency at typ fell from 1.637 to
       1.267 MHz (vcm 0.77 V) and from 1.657 to 1.284 MHz (vcm 0.83 V) after
       the matched rows were placed Ap Bn An Bp Bp An Bn Ap, while LVS
       matched.
     - The sinks, tails, level shifts and mirror switches were drawn as two
       halves of half the width, and the schematic writes each as one device.
       In the kit's PSP model current does not scale with width alone. At typ
       and Vgs = Vds = 0.6 V one 17 by 8.5 um NMOS carries 69.3 uA and two of
       8.5 by 8.5 um 63.0 uA (9 to 14% less over Vgs of 0.4 to 0.7 V). LVS
       merges the halves, but the extracted netlist keeps them.
     - Whole devices of the schematic's W and L in the order Ap An Bp Bn with
       a dummy of the same size at each end, so that ring A (Ap, Bn) and
       ring B (An, Bp) share the row's centre. The core bench at typ
       (`signoff sim signoff/core.toml core --corner typ`) gives 1.6371 and
       1.6569 MHz again.

1.7 Decimator and its flow
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first valid word came three clocks late (19.5 us after the wake
       hold) in the logic bench.
     - Each integrator stage was registered on its own, which adds a clock of
       latency per stage.
     - The three integrator adders are chained within one clock.
   * - Icarus 13 counted known values as unknown in the reset test, depending
       on an unrelated $display.
     - $isunknown on a concatenation inside a loop gives wrong answers in
       Icarus 13.
     - The testbenches test (^x) === 1'bx instead.
   * - The flow's routing took 6.7 minutes, 99 s of it in pin access.
     - The platform's routing tracks miss the cells' pin grid (862 unique
       access patterns).
     - Tracks at 0.48 by 0.42 um and a layer adjustment of 0.3, 2.5 minutes
       for the whole flow.
   * - The gate netlist's conversion to SPICE stopped at the clock tree's
       dummy loads.
     - Their outputs are unconnected.
     - Open outputs, found from the Liberty pin directions, get a node of
       their own, and an open input still fails.
   * - The flow's power from propagated activity read 14.7 mW.
     - Transition density adds up through the three chained 23-bit adders.
     - Power from a gate-level Icarus run of the routed netlist at mid-scale.
   * - The clock tree took 32 uW.
     - The stock tree of sg13g2_buf_8 and buf_16.
     - A tree of sg13g2_buf_2 only, 13 uW with the clock pins within 85 ps.
   * - The routed decimator took 164 uW at typ against its 50 uW budget, so
       the whole IP misses the 200 uW power row.
     - The flow's power report gave 65.5 uW in registers, 84.1 uW in logic
       and 14.4 uW in the clock tree. A register clocked on every edge takes
       about 0.63 uW with its data at rest, and the 82 registers on the
       ungated clock took about 53 uW, 69 of them in the integrators. The
       integrator adders and the comb subtractors evaluated on every edge.
     - Integrators at a block rate of four clocks behind a boxcar-cube
       prefilter, with the steps held on gated clocks, and the flow changes
       in the entries below: 71.8 uW (`make flow`). The direct form with
       the same flow settings gives 137.7 uW, 63.8 uW of it in registers
       (flow/run.py on a copy with the RTL of commit 72eb756). The rest is
       open (last entry).
   * - Integrators at the block rate in their direct state, where each block
       adds 4 and 10 times the lower integrators to the upper ones, gave
       122.4 uW (`make flow`).
     - Registers fell to 23.0 uW, but the five-operand 23-bit adder of the
       third integrator and the flag counts, mapped by ABC's speed script,
       took 87.5 uW of logic.
     - The cube of a four-step boxcar as a prefilter, so that each integrator
       at the block rate adds two operands, and ABC's area script: 86.0 uW.
   * - At 86.0 uW, 42 hold buffers on the flag paths took 6.0 uW. With the
       flag counts as full-adder trees, the port buffers left out and the
       core filled to 60%, 48 of them took 8.1 uW (84.0 uW in all).
     - Clock tree synthesis balanced the ungated sinks against the gated
       branches with 11 to 15 delay buffers, which raised the latency of
       every register. The flags have a least input delay of zero, so their
       paths were padded, and the padding switches at 10 MHz. The option
       -delay_buffer_derate 0 left the balancing as it was (84.0 uW).
     - -no_insertion_delay in the tree's arguments: no delay buffers, 27
       hold buffers of 3.4 uW, 75.0 uW.
   * - ABC's area script still mapped 177 gates to sg13g2_nand2_2 and others
       to double-strength NOR, AOI and inverter cells.
     - Its mapping under the clock period chose them though the paths have
       80 ns of slack, and their larger inputs switch with the data.
     - These six cells on the dont_use list: 71.8 uW.
   * - Blocks of eight steps gave 75.6 uW against 75.0 uW with four
       (`make flow` on the same flow settings).
     - The integrator registers and adders halve, but the prefilter's 22
       taps, seven held steps and their clock gates take as much again.
     - Blocks of four kept.
   * - A clock tree of sg13g2_buf_1 gave 74.1 uW against 71.8 uW with
       sg13g2_buf_2.
     - The tree itself fell from 8.0 to 7.0 uW, but its latency rose and the
       flag paths took 54 hold buffers (6.9 uW).
     - sg13g2_buf_2 kept.
   * - A core filled to 70% (place density 0.80) gave 72.1 uW against
       71.8 uW at 60%.
     - Not examined further. At this size the wires are short either way.
     - 60% kept.
   * - The decimator takes 71.8 uW at typ (70.6 uW with the wake hold of 6
       clocks), past the 55 uW aimed at, so the
       whole IP still misses the 200 uW row.
     - Registers take 25.1 uW, of which 12.1 uW are the 69 integrator
       registers at 2.5 MHz. Logic takes 38.7 uW: about 10 uW counting the
       flags at 10 MHz with their hold buffers, about 12 uW in the block
       sums and the first integrator, which settle twice a block, and 5.7 uW
       in the carry sum. The clock tree takes 8.0 uW.
     - Open, on the pending list with its figure.
   * - The first valid word left 20.5 to 20.7 us after en, where the plan
       has 20.2 us (1 us of settling and 19.2 us), in a review of the
       block-rate decimator against the convert bench's rst_n times.
     - The wake hold counted 10 clocks from rst_n, which the taps release
       0.35 to 0.55 us after en.
     - A hold of 6 clocks from rst_n: first valid word at edge 198, 20.1 to
       20.3 us after en, with the first integrated step after settling at
       every corner (logic bench, CI run of commit e0c0216).
   * - The power-down bench's operating point took 6.7 CPU-minutes once the
       decimator joined it.
     - Gmin stepping used about 2,000 Newton iterations before source
       stepping found the point.
     - KLU and gminsteps=0, the same current to six digits in 2.2 minutes.

1.8 Model
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each .noise run of the tuning path took 3 to 4 minutes.
     - A starved ring's DC point leaves every stage balanced between two
       current sources, so gmin and source stepping failed and ngspice fell
       back to a transient operating point.
     - Tap 0 of each ring is held at vss during .noise. The point then solves
       by gmin stepping, and the noise deck runs in 4 s with the same
       spectrum.
   * - The model's agreement read 0.23% of span at +-175 mV at typ.
     - Plain interpolation at the window ends read the extracted rings'
       unequal stage delays as phase.
     - Each tap's and edge's own delay is fitted and taken out before the
       ends are interpolated, and agreement is then within 0.005% of span of
       the whole-period frequency.
   * - The shorted-degeneration fault gives no figure at slow_cold.
     - The faulted slower ring runs at about 0.75 MHz, below the 1.02 MHz for
       which the bench's windows are sized.
     - The sign-off counts a run without a figure as an error, not as a
       caught fault, so the CI run of commit 569c38b failed on it. A fit
       or check window that holds less than one whole period is now measured
       from its own transitions, with a note that the stage delays do not
       cancel there. The fault then gives 38.1 dB at slow_cold
       (`signoff sim signoff/vco_adc.toml model --corner slow_cold` on a copy
       with the fault's patch, on commit 72eb756), and the
       present circuit's windows still hold whole periods at every corner.
