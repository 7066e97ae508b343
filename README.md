# vco_adc

vco_adc is the housekeeping ADC of an IHP SG13G2 power-management chip. It reads battery and rail
voltages in bursts through an on-chip divider and sleeps between them, so its analog path must wake
from power-down to settled within 1 us. The quantizer is a pair of 15-stage current-starved ring
oscillators on a regulated 0.85 V rail. The input is swapped between two V-to-I stages, and each
ring sums one drain of each stage, so that any error common to one stage moves both rings alike.
Every ring tap is caught by two registers and an XOR gate, and the difference of the two transition
counts is a first-order noise-shaped, open-loop conversion. Subtracting the counts cancels offset,
the common drift of the centre frequency and even-order bending of the tuning curves.

```
 vinp ──► v2i A (vinp, vinn) ─┬─ +x ─► ring A ──► taps A ──► xa[14:0] ──┐
 vinn ──► v2i B (vinn, vinp) ─┴─ −x ─► ring B ──► taps B ──► xb[14:0] ──┤
             ▲ ibias   (each ring sums one drain of each stage)         │
                                    ▲ rail 0.85 V      │ vdd_sw         ▼
 en ──► bias (weak-inversion beta multiplier) ─► regulator ◄─ vref   decimator (sinc3, /64)
 clk ─────────────────────────────────────────────► taps, decimator
```

Every block is a hand-written SPICE subcircuit on the PDK's sg13_lv devices, rppd resistors and
cap_cmim capacitors. The registers and XOR gates are the kit's sg13g2_stdcell transistor netlists.
The core (two V-to-I stages and two rings) is drawn by layout/core.tcl in Magic from the kit's
device generators, and every bench of the sign-off simulates it extracted.

![Drawn core](doc/core_layout.png)

## 1 Results

The figures below are simulated with the bias, regulator and taps blocks as schematics and the core
as drawn and extracted (capacitance only), unless a line says schematic. The sign-off rows come from
`signoff run signoff/vco_adc.toml -j 3` (tuning, supply and offset), `signoff sim` of the
stability, startup and powerdown benches and `signoff run signoff/core.toml -j 2`, all on the
present circuit on this machine while the records below ran beside them; CI runs the whole
sign-off. The following table gives each row's worst figure at each corner it is held at
(worst of both common modes where it has two), with the limit and its status.

| Row | Limit | typ | slow_cold | fast_hot | fast_hot_low | Status |
|---|---|---|---|---|---|---|
| inl (% of span) | at most 0.5 | 0.497 | 0.171 | 0.266 | 0.543 | pending |
| ring_fmin (MHz) | at least 0.5 | 1.400 | 0.549 | 2.608 | 2.519 | met |
| ring_fmax (MHz) | at most 4 | 2.155 | 1.080 | 3.517 | 3.411 | met |
| offset_nominal (% of span) | within 3 | -0.517 | -0.083 | 0.219 | -0.069 | met |
| supply_shift (% of span) | at most 1 | 0.264 | 0.531 | 0.195 | | met |
| offset (% of span, 30 samples) | \|mean\| + 3 sigma at most 3 | 3.17 (mean -0.11, sigma 1.02) | | | | pending |
| stability (deg) | at least 45 | 77.9 | 77.0 | 85.1 | | met |
| startup | 0.99 to 1.01 | 0.99999 to 1.00001, every corner | | | | met |
| powerdown (uA) | at most 2 | | | 1.46 | | met |
| core_fmin (MHz), core.toml | at least 0.5 | 1.401 | 0.549 | 2.609 | | met |
| wakeup, function, function_typ, power | | convert bench, section 1.1 | | | | pending (CPU time) |
| sndr, model_agreement, logic and flow rows | | not built | | | | pending |

INL at fast_hot_low and vcm 0.83 V is a smooth compression of the tuning curve towards both full
scales: the pair and the drain mirrors run short of headroom at 1.08 V and 105 C. At typ and vcm
0.77 V (0.497%) the curve is straight but for its mid-scale point, which the two rings' pull on each
other moves by about 0.5% of span (section 1.2). The stability row's three load points at slow_cold
are 84.5 deg at +FS, 84.7 deg at -FS and 77.0 deg with the rings held during wake-up. Every mirror
device keeps at least 79 mV above its saturation voltage at slow_cold at vcm 0.83 V and +FS and at
vcm 0.77 V and -FS (`make margins`, schematic), and 67 mV at typ. At fast_hot and fast_hot_low the
cascoded copy in the tail gate driver sits 17 and 24 mV inside triode; it sets both drains of its
stage alike. The lowest source of the pair stays at least 282 mV above vss at every corner, and
the drains at least 238 mV above the highest source.

The planted faults: dead_startup is caught by the startup row, and missing_contact by LVS of the
core.

### 1.1 Whole-converter transient

The convert bench wakes the converter from power-down at +FS, counts eight clock samples there and
eight at -FS, and measures the supply power over three clock periods at mid-scale (3.16 us). With
the extracted core ngspice takes about 30 to 50 minutes of one core per simulated microsecond on this
machine while other runs load it, so the three corners of its rows do not fit the sign-off's CPU
budget. The bench runs from records/vco_adc.toml with `make convert` at every corner or
`make convert-typ`, outside CI, and its rows stay on the pending list with that reason. The kit's
models stop the transient now and then, so the bench restarts from the last accepted point
(measure/transient.py) and prints its restarts.

The three corners of the present circuit were started together with the other records, on a machine
loaded with about eleven simulations. The following table gives each run.

| Run | Result |
|---|---|
| typ, `make convert` (signoff sim of records/vco_adc.toml) | ran through 3.16 us with 11 restarts in about 110 minutes; settle_us 0.431 (rail 0.398 us, tuning current 0.431 us), missed 0, span_lsb 3.95 (+2.20 counts over 10 samples at +FS, -1.75 over 8 at -FS), supply_uw 174.6 (124.6 uW from transistors plus the decimator's 50 uW budget) |
| fast_hot, same run | had reached 2.16 us with 21 restarts after about 130 minutes; no figure yet |
| slow_cold, same run | had run 130 minutes without a stop and without finishing its first segment; no figure yet |

At typ the rows wakeup (and the stretch wakeup_fast), function and power are met, and function_typ
misses its 4 LSB by 0.05 LSB: the modulation depth was cut to 0.20 at typ to keep the ring range at
slow_cold, which leaves a span of about 4 counts.

### 1.2 Records outside CI

Each record below was run once on the present circuit by the make target named. Where a record uses
the schematic of v2i and ring instead of the extracted core, the table says so.

| Record | Run | Result |
|---|---|---|
| Mismatch at the extremes | `make mismatch`, 30 fixed seeds of the offset bench with long windows at slow_cold and fast_hot, schematic | slow_cold: \|mean\| + 3 sigma of 2.68% of span (mean 0.24%, sigma 0.81%), met; fast_hot: 2.12% over the first 28 of its 30 samples (mean 0.16%, sigma 0.66%), the last two still running when this table was written |
| Ring coupling | `make coupling`, typ, schematic (ring load caps of 7.8 um, one trim before the present 7.3 um) | the rings locked while the input was held 2 mV from their offset point, so the lock range is at least 4.8 mV of input, against about 1 mV; slope 4.17 kHz per mV; listed as open |
| Crossings | `make crossings`, schematic, at ss -40 C with bcs passives (1.08 V), ff 105 C 1.08 V with wcs passives, ss 105 C (1.08 V) and ff -40 C (1.32 V) | startup met (0.99993 to 1.00000); stability 73.1 to 91.5 deg; ring range 1.05 to 3.14 MHz; INL at most 0.45% but 0.539% of span at ff 105 C 1.08 V with wcs passives and vcm 0.83 V, as at fast_hot_low (listed); supply_shift at most 0.64%; power-down current 0.89, 0.10 and 0.47 uA, while the powerdown bench at ss -40 C with bcs passives did not finish within signoff's 30-minute limit (listed) |
| Half step, tuning bench | typ, vcm 0.77 V, maximum step 1 ns (sign-off run) and 0.5 ns | INL 0.497 and 0.461% of span, fmin 1.3998 and 1.4003 MHz, fmax 2.1348 and 2.1364 MHz, offset_nominal -0.517 and -0.488% |
| Offset budget | `make budget`, typ, schematic (doc/offset.rst) | sigma of 0.87% of span from the kit's coefficients, led by the rings' diodes (0.49%), starving NMOS (0.36%) and tails (0.33%) |
| Saturation margins | `make margins`, every corner, schematic | least mirror margin 67 mV at typ, 79 mV at slow_cold, -17 mV at fast_hot and -24 mV at fast_hot_low (the tail driver's copy) |

Every figure of the half-step record moved by less than a tenth of its limit, so the tuning bench
keeps its 1 ns maximum step. An earlier record at a 1 ns step on a circuit with two thirds of the
present tail-driver current moved INL by 0.24% of span, because the rings pulled each other at
mid-scale, and that run is kept in doc/failures.rst.

### 1.3 Drawn core

layout/core.tcl draws the core in Magic from the kit's device generators and writes
build/layout/core.gds (`make layout`). The four input-pair devices are split in halves in the order
Ap Bn An Bp Bp An Bn Ap with a dummy at each end, the two degeneration resistors are interleaved bars
with end dummies, and ring B is ring A mirrored about the core's axis, so every tap of ring B is
routed as the same tap of ring A. signoff/core.toml finds no DRC error in the kit's KLayout deck and
an LVS match, and its planted fault, one Via2 left out at a pair gate, is caught by LVS. The core
measures 621.8 by 179.4 um (111,560 um2). doc/core_layout.png is drawn from the GDS by layout/plot.py (`make plot`).

## 2 Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Magic, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and a Python with
the klayout module in `$PYTHON_EXE` for the layout script and its picture. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list in `signoff/pending`.

The sign-off of the converter and of the drawn core at all corners, the main job:

    make signoff

The tests, as CI runs them (installs the packages, draws the core, runs pytest and both sign-off
configurations, then prints the pending list and the CPU time of each bench):

    make check

The whole-converter transient at every corner of its rows, or at typ alone, outside CI (one to two
hours of one core a corner):

    make convert
    make convert-typ

The drawn core, its picture and the records outside CI (section 1.2):

    make layout
    make plot
    make mismatch
    make coupling
    make crossings
    make budget
    make margins

One bench at one corner while designing:

    signoff sim signoff/vco_adc.toml tuning --corner typ
    signoff sim records/vco_adc.toml convert --corner typ

## 3 Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, regulator, v2i, ring, taps, and the levels core and vco_adc |
| benches/ | ngspice decks of the sign-off benches |
| measure/ | counting, fitting and figures of the benches (Python), tested in tests/ |
| layout/ | the Magic script that draws the core, and the script that draws its picture |
| signoff/ | the sign-off configurations of the converter and of the drawn core, the locked limits and the pending list |
| records/ | configurations run outside the sign-off: the whole-converter transient, mismatch at the extremes, coupling, crossings, the offset budget and the saturation margins |
| doc/ | design review, design failures, offset budget and the core's picture |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
