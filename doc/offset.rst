.. ============================================================================
.. offset.rst  Offset budget of the analog path
.. ============================================================================

1 Offset budget
===============

The untrimmed offset is the difference of the two rings' centre frequencies.
Each ring sums one drain of each V-to-I stage, so every error common to one
stage (its bias input, its tail gate driver, its degeneration resistor) moves
both rings alike and drops out of their difference. What remains is the
mismatch within a stage (its two tails, its two drain mirrors and level-shift
sinks, its pair) and each ring's own mirror: the diode that takes the tuning
current, the NMOS copy and PMOS diode that set the rising currents, and the
fifteen starving devices of each polarity. The diode, the copy and the PMOS
diode are built from the starving devices' own units, six rows in series of
six units for each NMOS part and four of four for the PMOS diode, so each is
matched as one device of its whole gate area.

The budget below comes from `make budget` (measure/budget.py through
records/budget.toml) at typ on the schematic. Each MOS device of stage A and
ring A gets a threshold step and a mobility step in an operating point with
the ring's loop cut at stage 0, and the change of the two tuning currents per
step, times the device's Pelgrom sigma from the kit's mismatch coefficients
(3.9 mV um and 0.5 %um for sg13_lv_nmos, 2.2 mV um and 0.33 %um for
sg13_lv_pmos), is its share. The ring's own devices carry no DC current into
the tuning current, so their shares follow from their gm/Id, which a 10 mV
input step gives as the relative change of ring A's current over the change
of each part's gate drive: the diode sets every starving current, the copy and the PMOS
diode set the rising currents (half of each stage's delay), and each
starving device sets half of one stage's delay in fifteen. Ring frequency is
taken in proportion to its current. Stage B and ring B are mirror images, so
every share is counted twice. The gate capacitance of each group is the
charge that the wake-up must deliver, from the same operating point.

.. include:: offset_budget.rst

2 Result under mismatch
=======================

The offset row draws 30 fixed-seed mismatch samples of the offset bench at
typ, on the drawn and extracted core. The records at slow_cold and fast_hot
come from `make mismatch` (records/mismatch.toml). The following table gives
each run on the present circuit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Run
     - Netlist
     - \|mean\| + 3 sigma (% of span)
   * - Row offset, typ, `signoff sim signoff/vco_adc.toml offset --corner typ`
     - extracted core
     - 2.11 (mean -0.00, sigma 0.70)
   * - make mismatch, slow_cold
     - schematic
     - 2.95 (mean 0.33, sigma 0.87)
   * - make mismatch, fast_hot
     - schematic
     - not run on the present circuit

The 30 samples at typ spread within 4% of the budget's sigma of 0.73%. The
earlier circuit, whose rings drew their falling current through a long
diode that the short starving devices did not follow, gave 3.17% at typ
(sigma 1.02% against a budget of 0.87%).
