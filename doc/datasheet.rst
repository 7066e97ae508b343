.. ============================================================================
.. datasheet.rst  vco_adc datasheet
.. ============================================================================

vco_adc: wake-in-1-us VCO quantizer for IHP SG13G2
==================================================

1 Description
=============

vco_adc is the housekeeping ADC of an IHP SG13G2 power-management chip. It
reads battery and rail voltages in bursts through an on-chip divider and
sleeps between them. Its analog path wakes from power-down to settled within
1 us. Two 15-stage current-starved ring oscillators on a regulated 0.85 V rail
are driven with the input swapped between them, every tap is caught by two
registers and an XOR gate, and a sinc3 decimator by 64 subtracts the two
transition counts. The result is a first-order noise-shaped, open-loop
conversion that cancels offset and even-order bending of the rings' tuning
curves.

The main features are the following:

- wake-up of rail, tuning current and ring frequency within 0.78 us at the
  slowest corner;
- +-200 mV differential input (400 mV span) at 0.80 V +-30 mV common mode;
- 16-bit two's-complement words at 156.25 kS/s from a 10 MHz clock;
- SNDR of 60.8 dB or more for a -6 dBFS tone in a 20 kHz band (model);
- 1.35 uA in power-down at fast_hot, with the decimator and its output gates;
- 1.08 to 1.32 V supply, -40 to 105 C.

2 Block diagram
===============

The blocks and their signals are drawn below. Each analog block is one
hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors
and cap_cmim capacitors, and the registers and XOR gates are the kit's
standard-cell transistor netlists.

.. code-block:: text

    vinp -> v2i A (vinp, vinn) -+- +x -> ring A -> taps A -> xa[14:0] -+
    vinn -> v2i B (vinn, vinp) -+- -x -> ring B -> taps B -> xb[14:0] -+
                ^ ibias (each ring sums one drain of each stage)       |
                                   ^ rail 0.85 V     | vdd_sw          v
    en -> bias (beta multiplier) -> regulator <- vref   decimator (sinc3, /64)
    clk ----------------------------------------------> taps, decimator -> dout, valid

3 Pins
======

The pins of the IP are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, ground
   * - en
     - input
     - high to convert, low for power-down
   * - clk
     - input
     - 10 MHz sample clock, stopped in power-down
   * - vinp, vinn
     - input
     - differential input, +-200 mV at 0.80 V +-30 mV common mode, from a
       source of up to 50 kOhm
   * - vref
     - input
     - 0.85 V reference of the ring rail
   * - dout[15:0]
     - output
     - output word, two's complement, held low in power-down
   * - valid
     - output
     - high for one clock after each new word, held low in power-down

4 Operating conditions
======================

The conditions under which every figure of section 5 holds are given in the
following table. The sign-off corners are typ (tt, 1.20 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 105 C, bcs
passives). The tuning rows are also held at fast_hot_low (ff, 1.08 V, 105 C).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd (V)
     - 1.08
     - 1.20
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 105
   * - Input common mode (V)
     - 0.77
     - 0.80
     - 0.83
   * - Differential input (mV)
     - -200
     -
     - 200
   * - Clock frequency (MHz)
     -
     - 10
     -
   * - vref (V)
     -
     - 0.85
     -

5 Electrical characteristics
============================

The results are given in the following table, each as the worst figure at the
corner named. "Extracted" means the core (two V-to-I stages and two rings) as
drawn and extracted with the other blocks as schematics, "schematic" the
schematic of every block, and "model" the real-number model fitted at that
corner. The runs are named below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Row
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Source, run
   * - Wake-up (us)
     - at most 1
     - 0.638
     - 0.782
     - 0.616
     - extracted, A
   * - Transitions missed
     - 0
     - 0
     - 0
     - 0
     - extracted, A
   * - Differential count per sample, -FS to +FS (LSB)
     - at least 4
     - 5.27
     - 4.70
     - 6.0
     - extracted, A
   * - INL (% of span)
     - at most 0.5
     - 0.091
     - 0.125
     - 0.141
     - extracted, B
   * - Ring frequency, lowest and highest (MHz)
     - 0.5 to 4
     - 1.637 to 2.537
     - 1.019 to 1.786
     - 2.419 to 3.403
     - extracted, B
   * - Supply shift for 100 mV (% of span)
     - at most 1
     - 0.146
     - 0.212
     - 0.077
     - extracted, B
   * - Offset, \|mean\| + 3 sigma of 30 samples (% of span)
     - at most 3
     - 2.43
     - 2.90
     - 2.59
     - schematic, C (typ) and D
   * - Regulator phase margin (deg)
     - at least 45
     - 77.1
     - 77.7
     - 83.5
     - extracted, B
   * - Power-down current (uA)
     - at most 2
     -
     -
     - 1.35
     - schematic with the routed decimator, E
   * - SNDR, -6 dBFS, 20 kHz (dB)
     - at least 48
     - 61.58
     - 61.84
     - 60.75
     - model, F
   * - Model against transistors (% of span)
     - at most 1
     - 0.024
     - 0.019
     - 0.065
     - model and extracted, F
   * - Supply power at mid-scale (uW)
     - at most 200
     - 206.8 (135.0 + 71.8)
     -
     -
     - extracted converter, A, and routed decimator, G; missed

The runs behind the table are the following:

- A: `signoff sim signoff/vco_adc.toml convert --corner C` on commit 8af92a1.
- B: the CI run of commit 6296ef3 on a clean clone (the present circuit).
- C: `signoff sim signoff/vco_adc.toml offset --corner typ`, 30 samples.
- D: `make mismatch` on commit 8af92a1.
- E: `signoff sim signoff/vco_adc.toml powerdown --corner fast_hot` with the
  decimator's gate netlist.
- F: `signoff sim signoff/vco_adc.toml model --corner C`.
- G: `make netlist`, the routed decimator's gate-level power at typ from an
  Icarus run of its routed netlist at mid-scale.

The offset target of 2.4% of span and the power limit are missed, and the
pending list of the sign-off carries both with their figures. The wake-up
stretch goal of 0.5 us is missed at every corner.

6 Timing
========

The sequence after en rises is given in the following table, with times from
the typ run of the convert bench (run A) and the decimator's own timing.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Event
     - Time after en
     - Note
   * - Bias started, rail ramps
     - under 0.2 us
     - startup row
   * - Rail within 1% of settled
     - 0.44 us (0.59 us at slow_cold)
     - run A
   * - Differential tuning current within 1%
     - 0.55 us (0.75 us at slow_cold)
     - run A
   * - Rings' differential frequency within 1%
     - 0.64 us (0.78 us at slow_cold)
     - run A
   * - rst_n released by the taps block
     - 0.45 us (0.35 us at fast_hot)
     - second rising clock edge after vdd_sw is good
   * - Decimator's wake hold ends
     - 1.45 us
     - 10 clocks after rst_n
   * - First valid word
     - 20.65 us
     - 19.2 us after the wake hold, then every 6.4 us

7 Power
=======

The power at typ and mid-scale is given by block in the following table. The
converter's figure is measured on the whole circuit, and its split is the
plan's budget, not a measurement.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Power (uW)
     - Source
   * - Bias, regulator with both rings, two V-to-I stages, two tap blocks
     - 135.0
     - convert bench at typ, run A (budget 103 uW)
   * - Decimator, routed
     - 71.8
     - run G (budget 50 uW)
   * - Total
     - 206.8
     - against the 200 uW row, missed

8 Typical curves
================

The plots are drawn by `python3 -m measure.plots` from the run folders of one
sign-off, which it names in each plot's footer. The core's picture is drawn
from the GDS by layout/plot.py (`make plot`).

.. image:: core_layout.png
   :alt: Drawn core, two V-to-I stages and two rings

9 Verification
==============

Every row is judged by `signoff run` on signoff/vco_adc.toml (the converter,
the model, the logic bench and the flow) and signoff/core.toml (the drawn
core: DRC, LVS and core_fmin). The records outside CI (mismatch at the
extremes, crossings, coupling, settled windows, margins, half step) are listed
with their results in the README. The planted faults are a dead start-up
branch (startup row), a shorted degeneration resistor drawn in the core (sndr
row, 43.6 dB at typ in a patched copy), a missing contact in the core layout
(LVS) and a wrong comb delay in the decimator (logic bench, 62 failures in a
patched copy).

The model's noise is an estimate. It comes from .noise of the tuning path
with tap 0 of each ring held, plus a formula for each ring's thermal noise,
and the model leaves out the analog wake-up. Its agreement with the
transistors is taken with the clock held low, and the convert bench judges the
clocked circuit (doc/model.rst).
