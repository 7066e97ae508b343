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
     - Its AC operating point does not converge there. Gmin and source
       stepping fail with NaN node voltages, and the bias lands in its
       zero-current state. Nodesets at the running bias did not help.
     - Open. The transient part of the same bench still gives the rail's
       wake-up at slow_cold.
   * - CI failed on a sign-off that ended SIGNOFF OPEN.
     - The Makefile expected the verdict alone on the last line, which also
       carries a summary.
     - The check accepts the verdict followed by its summary.
