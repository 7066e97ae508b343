.. ============================================================================
.. model.rst  Real-number model of the quantizer
.. ============================================================================

1 Model
=======

model/vco_model.sv stands for bias, regulator, V-to-I stages, rings and taps.
Each ring's frequency is a cubic in the differential input vid (volts),
fitted to the transistor circuit at one corner. The ring phase is integrated
in steps of 10 ns and kept in transitions, 30 to a period. Transition n
toggles tap n mod 15 at its interpolated time inside the step, so that the
taps change at the times that the phase passes each stage. Each tap is
sampled by two registers and compared by an XOR, as in the taps block, and
the registers see the inverted tap.

The model's ports are listed in the following table. Icarus 13 takes the real
port with -g2012.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz sample clock
   * - en
     - input
     - high to convert; low stops and resets the rings and the registers
   * - vid
     - input, real
     - differential input in volts
   * - rst_n
     - output
     - released on the second rising clock edge after en
   * - xa, xb
     - output
     - transition flags of rings A and B, valid after each rising clock edge

The first flags after rst_n rises compare against cleared registers, as in
the transistor circuit, and the decimator drops them. The rings start at
their settled frequencies, so the model leaves out the wake-up of the
analog path.

1.1 Parameters
--------------

The parameters are listed in the following table. The defaults are the
bench's fit at typ on the extracted core, and the bench passes each corner's
own fit.

.. list-table::
   :header-rows: 1
   :widths: 18 18 50

   * - Parameter
     - Default
     - Description
   * - A0 to A3
     - 2.101153e6, 2.206225e6, -3.504694e5, -1.018991e5
     - cubic of ring A, Hz per V to the power k
   * - B0 to B3
     - 2.101332e6, -2.217790e6, -3.577208e5, 3.835694e5
     - cubic of ring B
   * - PULL_HZ
     - 183
     - fundamental pull between the rings on the differential frequency
   * - STEP_NS
     - 10
     - integration step
   * - NOISE_NS
     - 100
     - interval of the noise file's values

1.2 Ring pull
-------------

The coupling record at typ (`make coupling`, schematic) gave a lock range of
0.071 mV of input at a slope of 5.16 kHz per mV, so a fundamental pull of
0.183 kHz. The differential frequency becomes f_a - f_b - PULL_HZ sin(2 pi
phi), where phi is the phase of ring A less ring B in periods, and each ring
takes half of the term.

1.3 Noise
---------

Frequency noise comes from a text file named by +noise=FILE, one line of two
values (ring A, ring B, in Hz) every NOISE_NS. A file that ends early, or a
garbled line, stops the simulation. Without the plusarg the rings are silent.

2 Model bench
=============

The bench `model` of signoff/vco_adc.toml runs `python3 -m measure.model` at
each corner, on the same cells and extraction as the other benches.

2.1 Fits
--------

benches/model_dc.sp runs the analog path with the tap input stages through
14 settled DC inputs, with the clock held low. Nine are the tuning bench's
fit points, -200 to +200 mV in steps of 50 mV, where each ring's frequency is
read from whole periods. Each ring's cubic is a least-squares fit to those
nine points.

2.2 Agreement
-------------

The five check inputs (-175, -75, +25, +75 and +175 mV) lie between the fit
points. Each is scored as counted transitions plus each ring's fractional
phase at the window ends, over 1 us windows. Stage delays of the drawn rings
differ by a few per cent, which would read as phase at the window ends (up to
0.2% of span at typ), so each tap's and edge's own delay is fitted over the
window and taken out before the ends are interpolated. The model runs 200
clocks at each check input in Icarus, and its flags must add up to the whole
transitions that its phase passed. error_pct is the largest difference of the
differential rate, model less transistors, as a share of the transistors'
span from -FS to +FS.

The clock is held low in these windows, so the figure leaves out kickback of
the registers. The convert bench judges the clocked circuit.

2.3 Noise estimate
------------------

ngspice's devices are silent in transient, so the noise is an estimate.
benches/model_noise.sp takes .noise of the differential tuning node (tune_a
less tune_b) at mid-scale. A running ring's DC point has every starved stage
balanced between two current sources, and its operating point took minutes
and then failed, so tap 0 of each ring is held at vss. The tuning nodes keep
their bias of operation, because each is a diode fed by the V-to-I drains. The
spectrum is fitted as white plus flicker from 10 Hz to 100 kHz and taken to
differential frequency by the slope of frequency against the tuning node's
voltage from the fit points. The same slopes give the equivalent tuning
current, which the bench prints. A 10 kOhm rppd on its own must show 4kTR at
1 MHz in .noise, or the bench stops.

Each ring's own thermal noise is estimated as white frequency noise from the
inverter ring's phase noise, L = (8/3)(kT/P)(V/(V - Vt))(f0/df)^2, with P the
rail power of the ring's tuning current, V the rail and Vt = 0.4 V. A
current-starved ring is noisier than that, and the estimate says so by its
name.

The sequences come from a fixed seed at the clock rate, the differential part
split half to each ring with opposite signs and the ring parts independent.

2.4 SNDR
--------

The model drives the decimator (rtl/decimator.sv) in Icarus with a -6 dBFS
tone on bin 101 of a 4096-word spectrum (3852.8 Hz), so the tone is coherent
and its third and fifth harmonics fall in band. The first 16 words are
dropped. SNDR is the tone's bin against bins 1 to 524 (20 kHz) without a
window.

3 Results
=========

The following table gives the bench's figures at each sign-off corner, from
`signoff sim signoff/vco_adc.toml model --corner C` with the core drawn and
extracted and the other blocks as schematics. The noise is the estimate of
section 2.3, and the CPU time is that of all of the bench's simulations.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - sndr_db (limit at least 48, stretch 56)
     - 61.58
     - 61.84
     - 60.75
   * - error_pct (limit at most 1)
     - 0.024
     - 0.019
     - 0.065
   * - Ring A cubic c0, c1 (MHz, MHz/V)
     - 2.1012, 2.2062
     - 1.4143, 1.8834
     - 2.9261, 2.4204
   * - Ring A cubic c2, c3 (MHz/V², MHz/V³)
     - -0.3505, -0.1019
     - -0.2960, -0.1928
     - -0.3618, -0.3228
   * - Ring B cubic c0, c1 (MHz, MHz/V)
     - 2.1013, -2.2178
     - 1.4144, -1.8903
     - 2.9261, -2.4095
   * - Ring B cubic c2, c3 (MHz/V², MHz/V³)
     - -0.3577, 0.3836
     - -0.2980, 0.3393
     - -0.3578, 0.1030
   * - Differential frequency noise, white (Hz/√Hz, estimate)
     - 0.82
     - 0.64
     - 1.00
   * - Differential frequency noise, flicker at 1 Hz (Hz/√Hz, estimate)
     - 72.7
     - 56.1
     - 89.5
   * - Ring thermal noise, white, each ring (Hz/√Hz, estimate)
     - 0.21
     - 0.14
     - 0.29
   * - CPU time (minutes)
     - 6.3
     - 4.9
     - 7.2

Flicker noise of the tuning path sets the SNDR. At typ the in-band noise is
220 Hz rms of differential frequency, and the same tone without noise gives
69.6 dB (HD3 at -71.5 dBc), from a run of model/tb_sndr.sv with the typ
defaults and no noise file.

3.1 Half-step record
--------------------

A copy of the bench with the DC deck's maximum step halved to 0.5 ns moved
sndr_db by -0.006 dB at typ and -0.08 dB at fast_hot, and error_pct from
0.024 to 0.019% at typ and from 0.065 to 0.030% at fast_hot, each well under
a tenth of its limit. It took 10.3 and 12.1 CPU-minutes.

3.2 Planted fault
-----------------

tests/faults/shorted_degeneration.patch draws stage A's source_n net as its
source_p net in the core's layout script, so that stage A's degeneration
resistor is shorted in the extracted core. The [[fault]] entry rebuilds the
layout with `make layout` before the bench runs, because the core is
simulated as drawn and a patch of the schematic alone would not reach it. The
following table gives the figures of the patched copy against the clean
ones.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 22

   * - Figure
     - typ
     - slow_cold
     - fast_hot
   * - sndr_db, clean
     - 61.58
     - 61.84
     - 60.75
   * - sndr_db, fault
     - 43.59 (missed)
     - no figure
     - 49.03
   * - error_pct, fault
     - 0.018
     - no figure
     - 0.014
   * - Ring A c1, c3, fault (MHz/V, MHz/V³)
     - 4.458, -11.76
     - 
     - 4.585, -6.563

The model follows the faulted circuit (error_pct stays near 0.02%), and the
SNDR falls through the fitted curves, whose cubic terms grow by a factor of
20 to 100. At slow_cold the slower faulted ring runs at about 0.75 MHz at
full scale and 0.87 MHz at 150 mV (transitions counted in the windows), below
the range that the bench's windows are sized for (one whole period of the
slower ring at 1.02 MHz), so the bench stops there without a figure.
