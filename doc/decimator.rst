.. ============================================================================
.. decimator.rst  Sinc3 decimator of the ring flags
.. ============================================================================

1 Decimator
===========

The decimator counts the transition flags of rings A and B on every rising
clock edge and subtracts the count of B from that of A, a step of -15 to +15.
Three integrators and three combs at the output rate form a sinc3 filter
decimating by 64, so a 16-bit two's-complement word leaves every
6.4 us (156.25 kS/s) with a one-clock valid strobe. It is written in
synthesisable SystemVerilog (rtl/decimator.sv) and runs from vdd_sw, so it is
reset on every wake.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 10 MHz sample clock
   * - rst_n
     - input
     - asynchronous reset, low active, released synchronously to clk by the
       taps block
   * - xa[14:0], xb[14:0]
     - input
     - transition flags of rings A and B, valid after each rising clock edge
   * - dout[15:0]
     - output
     - output word, two's complement, held between strobes
   * - valid
     - output
     - high for one clock after each new word

The integrators and combs are 23 bits wide. The filter's gain is 64^3 = 2^18,
so a step of at most 15 in magnitude gives a word of at most 3,932,160, within
the 2^22 that 23 bits hold. The integrators wrap and the combs undo the wrap.
dout is the word divided by 128 and rounded down, at most 30,720 in magnitude.
One count of step per clock is therefore 2048 LSB of dout.

The filter is built for low power at the 10 MHz clock. Sinc3 by 64 equals the
cube of a four-step boxcar followed by sinc3 by 16 at the block rate of
2.5 MHz, so the integrators advance once per block of four clocks. The
boxcar cube has the taps 1, 3, 6, 10, 12, 12, 10, 6, 3, 1 and spans three
blocks. Each block's four steps therefore add to three block inputs of the
integrators (near, carry and late), and the parts for the next two blocks are
held in two registers. The block structure is given in the following table,
with the first step of a block first.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Sum
     - Weights of the four steps
     - Use
   * - near
     - 10, 6, 3, 1
     - added to this block's integrator input
   * - carry
     - 6, 10, 12, 12
     - held for the next block, with late of the block before
   * - late
     - 0, 0, 1, 3
     - held for the block after the next

Every word equals the output of the direct form with three integrators at the
clock rate, bit for bit. The three integrators at the block rate are chained
within one clock, and the first three steps of a block wait in their own
registers, so nothing is delayed. The steps reach the block sums only in the
block's last clock, and the comb input is zero outside the clock before each
64th step, so the wide adders settle twice a block and the subtractors twice a
word. Each flag count is a tree of eleven full adders.

2 Timing
========

Each word is taken on the edge that samples its last step, without pipeline
latency. Only the slot counter (two bits) and valid run on every clock edge.
Five instances of the kit's latch clock gate (sg13g2_lgcp_1) clock the rest, as
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Gated clock
     - Edges passed
     - Registers
   * - hold_clk[0] to hold_clk[2]
     - slots 0, 1 and 2 of each block
     - one held step each (5 bits)
   * - block_clk
     - slot 3, one edge in 4
     - integrators, carry and late, block counter, run
   * - comb_clk
     - one edge in 64
     - comb delays, dout, word count

The flow's platform lists this cell as dont_use, which keeps the tools from
choosing it, and Yosys keeps the instances of the RTL as they are. Yosys reads
the RTL with read_slang or its own reader once the kit's Liberty is loaded,
which defines the cell. The slot and block counters start 6 clocks short of
a wrap after reset and form the wake timer, and run rises on their first wrap.
The steps of the wake hold are forced to zero.

The timing after reset is given in the following table, with edge 1 the first
rising clock edge at which rst_n is high.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Edges after release
     - Event
   * - 1 to 6
     - wake hold, flags ignored (the flags of the first clock, which the taps
       compare against cleared registers, reach the decimator on edge 2)
   * - 7
     - first step integrated
   * - 198
     - first valid word, 19.2 us after the hold, from steps 9 to 198 (the
       filter's 190 taps, so steps 7 and 8 carry no weight in it)
   * - 198 + 64 k
     - every later word

The taps block releases rst_n 0.35 to 0.55 us after en (convert bench at
fast_hot and slow_cold), so the first integrated step covers the clock period
that ends 1.0 to 1.2 us after en, after the analog path has settled at every
corner, and the first valid word leaves 20.1 to 20.3 us after en. A hold of
10 clocks, as first built, put it 20.5 to 20.7 us after en, 0.4 us later than
the plan's 20.2 us. The first two words
after the hold are not flagged, because they still hold the cleared history
of the combs.

The outputs reach the pins through decimator_out (rtl/decimator_out.sv),
seventeen sg13g2_and2_1 gates on vdd that hold dout and valid low while en is
low.

3 Verification
==============

The logic bench of the sign-off (`python3 -m measure.logic`) runs two Icarus
simulations. The self-checking bench (tb/decimator_tb.sv) drives the
decimator from the real-number VCO model, first with a 5 kHz tone of 190 mV
for 2800 clocks and then, after a power-down, with -180 mV held for 1500
clocks, which wraps the integrators within the first word. It keeps its own
sinc3 reference, a 190-tap FIR of three convolved boxcars over the flags that
it reads, and checks every word, the edge of every strobe (none before
edge 198), the outputs in reset and power-down, and the gated outputs. The
reset test (tb/decimator_reset_tb.sv) starts with unknown state, inputs and
reset in power-down, asserts reset, releases it with unknown flags through the
wake hold and counts the output bits that are ever unknown afterwards.

The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Run
     - Result
   * - `signoff sim signoff/vco_adc.toml logic --corner typ`
     - failures 0 (62 words), unknown_outputs 0, 1 s of CPU
   * - `make logic` on a copy of the tree with the wrong_comb_delay fault
       applied
     - failures 62
   * - `make logic-gates`, both simulations on a Yosys netlist of kit cells
       (typical Liberty) with the kit's cell models
     - failures 0 (62 words), unknown_outputs 0, 5 s of CPU

4 Power
=======

The flow (`make netlist`, flow/run.py) takes the routed decimator's power at
the typical Liberty corner (1.20 V, 25 C) from an Icarus run of the routed
netlist with both rings at 1.8 MHz, the activity of mid-scale. The run of the
present design gives the figures in the following table. The largest parts
are from the run of the same design with a wake hold of 10 clocks, whose
groups came within 1.2 uW of these.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Group
     - Power (uW)
     - Largest parts
   * - Registers and clock gates
     - 24.1
     - 69 integrator registers at 2.5 MHz, 12.1 uW
   * - Logic
     - 38.4
     - flag counts at 10 MHz with their hold buffers, about 10 uW, block sums
       and first integrator, about 12 uW
   * - Clock tree
     - 8.1
     - block_clk branch, 3.5 uW
   * - Total
     - 70.6
     - setup slack 80.4 ns (slow), hold slack 0.105 ns (fast), no violations

The flow maps the logic with ABC's area script, without the double-strength
NAND, NOR, AOI and inverter cells, leaves the ports unbuffered and builds the
clock tree of sg13g2_buf_2 without latency balancing of the gated branches
(flow/config.mk). Design failures, section 1.7, gives the earlier steps and
their figures. The first build, with its three integrators at the 10 MHz clock
as the plan has them, took 164 uW, and the same structure with the present
flow settings about 138 uW, because each register clocked on every edge costs
about 0.63 uW whether or not its data changes. The decimator's budget is
50 uW, so the integrators were moved to the block rate. The whole IP still
misses the 200 uW row by 5.6 uW, and the pending list of the sign-off carries
it.

