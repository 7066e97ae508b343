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
as drawn and extracted (capacitance only), unless a line says schematic (signoff labels every row
of the converter's configuration "on the schematic" because some of its cells are schematics). The
sign-off rows come from the CI run of commit 8ae3c1e on a clean clone (`.ci/run` with an empty
HOME, both configurations, 64.6 minutes of wall time with the decimator's flow running beside it
on one or two cores, 278.0 CPU-minutes of user time by `time`). That run ended in SIGNOFF OPEN for
the converter, with the power row missed and listed, and SIGNOFF PASS for the core. All three
planted faults of the converter and the layout fault of the core were caught.

The following table gives each row's worst figure at each corner in that run, with the least margin
to its limit in brackets (negative where it is missed), as `python3 -m measure.results --markdown`
writes it from the run's values.csv. The datasheet's table is made from the same file. The logic and
flow rows are simulated at no process corner and stand under typ.

| Row | Limit | typ | slow_cold | fast_hot | fast_hot_low | Status |
|---|---|---|---|---|---|---|
| wakeup | at most 1 us | 0.6377 (+0.362) | 0.7821 (+0.218) | 0.6156 (+0.384) |  | met |
| wakeup_fast | at most 0.5 us | 0.6377 (-0.138) | 0.7821 (-0.282) | 0.6156 (-0.116) |  | stretch, missed |
| inl | at most 0.5 % | 0.09122 (+0.409) | 0.1249 (+0.375) | 0.1408 (+0.359) | 0.1073 (+0.393) | met |
| ring_fmin | at least 0.5 MHz | 1.637 (+1.14) | 1.019 (+0.519) | 2.419 (+1.92) | 2.308 (+1.81) | met |
| ring_fmax | at most 4 MHz | 2.537 (+1.46) | 1.786 (+2.21) | 3.403 (+0.597) | 3.292 (+0.708) | met |
| supply_shift | at most 1 % | 0.1456 (+0.854) | 0.2123 (+0.788) | 0.07746 (+0.923) |  | met |
| offset | -3 to 3 % | -2.428 (+0.572) |  |  |  | met |
| offset_nominal | -3 to 3 % | 0.08735 (+2.91) | -0.02354 (+2.98) | -0.148 (+2.85) | -0.115 (+2.88) | met |
| power | at most 200 uW | 299 (-99) |  |  |  | missed |
| powerdown | at most 2 uA |  |  | 1.347 (+0.653) |  | met |
| function | at most 0 transitions | 0 (+0) | 0 (+0) | 0 (+0) |  | met |
| function_typ | at least 4 LSB | 5.267 (+1.27) |  |  |  | met |
| stability | at least 45 deg | 77.08 (+32.1) | 77.65 (+32.7) | 83.51 (+38.5) |  | met |
| startup | 0.99 to 1.01 | 1 (+0.00999) | 1 (+0.00999) | 1 (+0.00999) |  | met |
| sndr | at least 48 dB | 61.58 (+13.6) | 61.84 (+13.8) | 60.75 (+12.8) |  | met |
| sndr_stretch | at least 56 dB | 61.58 (+5.58) | 61.84 (+5.84) | 60.75 (+4.75) |  | stretch, met |
| model_agreement | at most 1 % | 0.02401 (+0.976) | 0.01863 (+0.981) | 0.06506 (+0.935) |  | met |
| logic_bench | at most 0 checks | 0 (+0) |  |  |  | met |
| logic_reset | at most 0 bits | 0 (+0) |  |  |  | met |
| flow_setup | at least 0 ns | 80.88 (+80.9) |  |  |  | met |
| flow_hold | at least 0 ns | 0.1282 (+0.128) |  |  |  | met |
| flow_routed | at most 0 violations | 0 (+0) |  |  |  | met |

The decimator changed after that run. Its integrators now advance once per block of four clocks
behind a boxcar-cube prefilter (doc/decimator.rst), whose words are the same bit for bit as those of
the clock-rate design, and its wake hold is 6 clocks from rst_n instead of 10, so the first valid
word leaves 20.1 to 20.3 us after en. The rows that the change touches come from these runs on the
present design:

| Row | Figure | Run |
|---|---|---|
| power | 205.6 uW (135.03 uW from the converter's transistors in the CI run's convert bench at typ, plus 70.61 uW of the routed decimator); missed, pending | `make netlist` (flow/decimator_power.toml), added to the CI run's figure, not a convert run |
| logic_bench, logic_reset | 0 failures in 62 words, 0 unknown bits, first valid word at edge 198 | `signoff sim signoff/vco_adc.toml logic --corner typ` |
| flow_setup, flow_hold, flow_routed | 80.41 ns (slow), 0.1047 ns (fast), 0 violations | `make netlist` |
| powerdown | 1.3474 uA at fast_hot | `signoff sim signoff/vco_adc.toml powerdown --corner fast_hot` |
| sndr, model_agreement | 61.57 dB, 0.024% at typ (model fitted on the extracted core) | `signoff sim signoff/vco_adc.toml model --corner typ` |

The offset row is held at typ alone. The 30-sample records at slow_cold and fast_hot are in section
1.2.

The modulation depth m of the tuning current is 0.23 at typ, 0.30 at slow_cold and 0.18 at fast_hot
(DC sweeps of the schematic). The ring's diode, NMOS copy and PMOS diode are rows in series of the
starving devices' own units, so each starving current follows the tuning current at every corner,
and the ring's centre frequency spreads by a factor of about 2 from slow_cold to fast_hot. With the
windows opened after the rings have settled (section 1.4), INL is largest at fast_hot and vcm
0.77 V. The stability row's worst load point at every corner is the rings held during wake-up.
Every mirror device keeps at least 61 mV above its saturation
voltage at slow_cold at vcm 0.83 V and +FS and at vcm 0.77 V and -FS (`make margins`, schematic),
and 31 mV at typ. At fast_hot and fast_hot_low the cascoded copy in the tail gate driver sits 17
and 24 mV inside triode; it sets both drains of its stage alike. The lowest source of the pair
stays at least 291 mV above vss at every corner, and the drains at least 337 mV above the highest
source.

The planted faults in the CI run of commit 8ae3c1e: dead_startup is caught by the startup row,
wrong_comb_delay by logic_bench, shorted_degeneration by sndr (43.6, 38.1 and 49.0 dB at typ,
slow_cold and fast_hot), and missing_contact by LVS of the core.

### 1.1 Whole-converter transient

The convert bench wakes the whole converter from power-down at +FS, with every analog block as
transistors, the core extracted and the kit's registers and XOR gates as their transistor
netlists. Each corner has its own deck (benches/convert_typ.sp, convert_slow_cold.sp and
convert_fast_hot.sp), which shares its sources, converter and record with the others
(benches/convert_record.inc). +FS lasts until the corner's slower ring has run one whole period
after the wake-up limit and five samples have been taken: 1.8 us at typ, 2.2 us at slow_cold and
1.7 us at fast_hot. -FS follows for 1.41 us (0.8 us of settling and five samples), and only the typ
deck adds mid-scale for 0.55 us, because supply power is a row at typ alone. The records are 3.76,
3.66 and 3.16 us long. Its figures are the following.

| Figure | Definition |
|---|---|
| settle_us | latest of the rail, the differential current through the rings' 10 kOhm sense resistors, and the rings' differential frequency, each within 1% of its settled value after en |
| missed | transitions lost or doubled by the detectors over the +FS and -FS samples, against the rings' own tap edges |
| span_lsb | mean differential count per sample at +FS less that at -FS |
| supply_uw | supply power over three clock periods at mid-scale, plus the routed decimator's typical power from flow/decimator_power.toml (`make netlist`) |

The rings' differential frequency comes from runs of three stage delays of each ring, each run
compared with the runs that start at the same tap and edge between the wake-up limit and the end of
the +FS plateau, and averaged over one clock period. The clock kicks back into the taps and the
simulator's time steps move single stage delays by 1 to 3%, which the average removes. The +FS
samples start at the wake-up limit, the -FS samples 0.8 us after the step and the power window
150 ns after the step to mid-scale.

The kit's PSP models have no Newton limiting, so the transient stops now and then in the
level-restore flip of a tap channel. measure/transient.py runs the deck in segments of at most
700 ns, each restarted from the last point of the one before with every node held by .ic except
those that a source drives. After a stop it goes back 2 ns, runs 4 ns at 10 ps steps and then
continues at the deck's 0.25 ns maximum step. Every enable and clock edge has a point at its middle,
where ngspice cuts its step. KLU is the solver at every corner. The bench prints its restarts,
segments, CPU time and peak memory.

The following table gives the runs of the convert bench, the first three and the last with
`signoff sim` on a machine loaded with six to nine other simulations.

| Run | Result |
|---|---|
| typ, commit 8209ed5, core of commit c20ecd1 | settle_us 0.610 (rail 0.430, current 0.524, rings 0.610), missed 0, span_lsb 5.3, supply_uw 184.9; 3 restarts, 53.6 CPU-minutes, 1.41 GB |
| slow_cold, same | settle_us 0.781 (rail 0.593, current 0.738, rings 0.781), missed 0, span_lsb 4.7, supply_uw 139.7; 7 restarts, 48.4 CPU-minutes, 1.29 GB |
| fast_hot, same | settle_us 0.630 (rail 0.317, current 0.362, rings 0.630), missed 0, span_lsb 5.9, supply_uw 299.4; 15 restarts, 76.1 CPU-minutes, 1.55 GB |
| typ, CI run of commit 6296ef3 | settle_us 0.639 (rail 0.436, current 0.546, rings 0.639, present measurement), missed 0, span_lsb 5.3, supply_uw 185.0 (with the 50 uW budget then); 10 restarts, 54.4 CPU-minutes, 58 minutes of wall time, 1.38 GB |
| slow_cold, same | settle_us 0.782 (rail 0.586, current 0.754, rings 0.782), missed 0, span_lsb 4.7, supply_uw 139.7; 7 restarts, 43.0 CPU-minutes, 46 minutes, 1.31 GB |
| fast_hot, same | settle_us 0.624 (rail 0.322, current 0.331, rings 0.624; 2.086 as that run read it), missed 0, span_lsb 5.9, supply_uw 299.3; 17 restarts, 69.0 CPU-minutes, 73 minutes, 1.53 GB |
| typ, CI run of commit 8ae3c1e (section 1) | settle_us 0.638 (rail 0.437, current 0.545, rings 0.638), missed 0, span_lsb 5.27, supply_uw 299.0 (135.03 from the transistors and 164.0 from the decimator of that commit); 9 restarts, 47.0 CPU-minutes, 1.38 GB |
| slow_cold, same | settle_us 0.782 (rail 0.586, current 0.754, rings 0.782), missed 0, span_lsb 4.7; 7 restarts, 36.9 CPU-minutes, 1.31 GB |
| fast_hot, same | settle_us 0.616 (rail 0.322, current 0.332, rings 0.616), missed 0, span_lsb 6.0; 11 restarts, 47.8 CPU-minutes, 51.7 minutes of wall time, 1.53 GB |
| slow_cold, every window twice as late (`make convert-late`), commit 8209ed5 with the present core | settle_us 0.785, missed 0, span_lsb 4.6, supply_uw 139.7; 5 restarts, 67 CPU-minutes, 1.31 GB |

Opened twice as late, the windows moved span_lsb by 0.1 LSB and settle_us by 0.003 us against the
slow_cold run of the CI, each less than a tenth of its limit (0.4 LSB and 0.1 us). The late record
simulates 6.16 us. In the runs of commit 9742bde (the same circuit, the -FS step at 1.93 us) the
sensed differential current settled within 1% 0.22 us after the full-scale step at typ and 0.19 us
at slow_cold.

### 1.2 Records outside CI

Each record below was run once on the present circuit by the make target named. Where a record uses
the schematic of v2i and ring instead of the extracted core, the table says so.

| Record | Run | Result |
|---|---|---|
| Mismatch at the extremes | `make mismatch` on commit 8af92a1 (the present circuit), 30 fixed seeds of the offset bench with long windows at slow_cold and fast_hot, schematic | slow_cold: \|mean\| + 3 sigma of 2.90% of span (mean 0.32%, sigma 0.86%); fast_hot: 2.59% (mean 0.31%, sigma 0.76%); both within the 3% limit of the typ row and past the 2.4% target (listed) |
| Ring coupling | `make coupling`, typ, schematic, rerun on commit dea7c59 (the present circuit) | the rings did not lock while the input was held 2 mV from their offset point; the pull gives a lock range of 0.072 mV of input (0.0719), against about 1 mV; slope 5.16 kHz per mV, pull 0.0046 kHz, ripple 0.18 kHz |
| Crossings | `make crossings` on commit 8af92a1 (the present circuit), schematic, at ss -40 C 1.08 V with bcs passives, ff 105 C 1.08 V with wcs passives, ss 105 C 1.08 V and ff -40 C 1.32 V | every row met at all four crossings: startup within 0.0001 of 1, stability at least 70.9 deg (ss -40 C, bcs passives), INL at most 0.115% of span, ring range 1.71 to 3.40 MHz, offset_nominal within 0.072%, supply_shift at most 0.217%, powerdown at most 0.77 uA (ff 105 C 1.08 V, wcs passives, before the decimator's gates joined the power-down bench) |
| Half step, tuning bench | typ, vcm 0.77 V, maximum step 1 ns (sign-off run) and 0.5 ns, present circuit | INL 0.146 and 0.148% of span, fmin 1.6367 and 1.6378 MHz, fmax 2.5185 and 2.5217 MHz, offset_nominal -0.112 and -0.099% |
| Offset budget | `make budget`, typ, schematic (doc/offset.rst) | sigma of 0.73% of span from the kit's coefficients, led by the ring diodes (0.38%), starving NMOS (0.29%) and mirror outputs (0.29%) |
| Settled DC windows | `make settled`, every DC window opened twice as late (late = 2): tuning, supply and core at slow_cold and typ, offset at typ on 5 of its 30 samples | every figure moved by less than a tenth of its limit, the most the offset row's mean - 3 sigma (0.166% of span, 55% of a tenth); on the lengthened offset windows all 30 samples at typ moved the 3 sigma bounds by 0.14 and 0.10% (2.43 to 2.29%); Settled DC windows, section 1.3 |
| Saturation margins | `make margins`, every corner, schematic | least mirror margin 31 mV at typ, 61 mV at slow_cold, -17 mV at fast_hot and -24 mV at fast_hot_low (the tail driver's copy); the pair keeps 45 mV at fast_hot_low |

Every figure of the half-step record moved by less than a tenth of its limit, so the tuning bench
keeps its 1 ns maximum step.

### 1.3 Drawn core

layout/core.tcl draws the core in Magic from the kit's device generators and writes
build/layout/core.gds (`make layout`). The two V-to-I stages share one block of rows, and ring A
sums the Ap and Bn drains while ring B sums An and Bp. Every row of matched devices that feeds the
rings is therefore ordered so that the devices of each ring share the row's centre, with a dummy of
the same size at each end whose terminals are all on vss (NMOS) or vdd (PMOS). LVS drops these
shorted dummies. The rows are listed from the bottom of the block in the following table.

| Row | Devices | Placement order |
|---|---|---|
| 0 | enable inverters, tail gate reference chains, power-down clamps | stage A's from the left, stage B's mirrored from the right |
| 1 | input pairs, each in two halves of 4 by 8 um | dummy, Ap Bn An Bp Bp An Bn Ap, dummy |
| 2 | degeneration resistors, sense resistors | xsense_a, dummy bar, eleven bars of each resistor in series interleaved A B B A (one A B pair near the centre), dummy bar, xsense_b |
| 3 | level-shift sinks (8.4 by 14 um) | dummy, Ap An Bp Bn, dummy |
| 4 | tail diodes, tails (17 by 8.5 um), level shifts (13.5 by 3 um) | stage A's tail diode, then the tails and then the level shifts each as dummy, Ap An Bp Bn, dummy, then stage B's tail diode |
| 5 | PMOS enable and reference devices, tail gate drivers, mirror switches (8 and 2 by 0.5 um) | stage A's devices, then the input switches and then the output switches each as dummy, Ap An Bp Bn, dummy, then stage B's devices mirrored |
| 6 to 9 | drain mirrors of Ap, An, Bp and Bn, one group a row | dummy, in in out in in in out in in in out in in, dummy |

In the order Ap An Bp Bn ring A holds the outer places and ring B the inner ones, so a linear
gradient along the row cancels in the rings' difference. The sinks, tails, level shifts and
switches are drawn whole, each with the one W and L of its schematic, because in the kit's PSP
model the current does not scale with width alone. At typ and Vgs = Vds = 0.6 V one NMOS of 17 by
8.5 um carries 69.3 uA and two of 8.5 by 8.5 um in parallel 63.0 uA, and the shortfall is 9 to 14%
over Vgs of 0.4 to 0.7 V. LVS merges such halves and passes, while the extracted core simulates them.
The input pairs keep the halves of the earlier layout (commit c20ecd1), with which the core bench
gave the figures below. A mirror's ratio depends only on its own input and output units, so each
mirror row holds one group with its three output units on the centroid of its ten input units.
These units are unit devices in the schematic. The four rows are stacked Ap An Bp Bn, so the two
rings' groups also share one centroid in height. The tail diodes and reference chains scale both
drains of their own stage alike and are not interleaved.

The two rings sit side by side to the left of the stages, mirrored about the core's axis, the
horizontal line at the stages' mid height. Ring A lies above the axis and ring B below it as the
mirror image of ring A, 2 um apart, with their centres 101.4 um apart. Every tap of ring B is
therefore routed as the same tap of ring A, and the centres of the two rows of load capacitors lie
7.15 um either side of the axis. The exported risers of the two rings lie in line. The shared
supplies and en are joined across the gap and strapped to the stages at the axis, and the tuning
straps run 2.5 um above (tune_a) and below (tune_b) it. Both ends of each sense resistor stay
labelled nets (itune_a, tune_a, itune_b, tune_b). The units of each ring's diode, NMOS copy and
PMOS diode are drawn one by one (a SPICE multiplier m becomes m devices, which LVS merges) and sit
in the ring's rows beside its fifteen stage columns. The core measures 534.0 by 201.0 um
(107,300 um2).

The runs on this layout are given in the following table.

| Run | Result |
|---|---|
| `signoff run signoff/core.toml --only drc,lvs` | no violation in the kit's KLayout deck, LVS match of 390 devices and 38 ports |
| `signoff run signoff/core.toml --only faults` | missing_contact (one Via2 left out at a pair gate) caught by LVS, clean copy passes LVS |
| `signoff sim signoff/core.toml core --corner typ`, extracted core | fmin 1.6371 MHz at vcm 0.77 V and 1.6569 MHz at vcm 0.83 V; at vcm 0.77 V ring A ran at 2.5205 MHz and ring B at 1.6371 MHz at +FS, and the reverse at -FS |

These are the figures of the same bench on the earlier layout of commit c20ecd1 (1.637 and 1.657 MHz). A placement that split the
sinks, tails, level shifts and switches into halves gave 1.267 and 1.284 MHz on the same bench
(doc/failures.rst). The CI run of section 1 (commit 8ae3c1e) simulated this layout at every corner:
core.toml ended in SIGNOFF PASS with DRC, LVS, the layout fault and core_fmin of 1.637, 1.019 and
2.42 MHz at typ, slow_cold and fast_hot. doc/core_layout.png is drawn from the GDS by
layout/plot.py (`make plot`).

### 1.4 Settled DC windows

The windows of the tuning, offset, supply and core benches open once ring A minus ring B has
settled from the step before them (1.2 us after en, 0.7 us after a 50 mV step, 0.9 us after a
full-scale or supply step, 0.9 and 0.55 us in the offset bench), where they opened 150 to 300 ns
after an input step before. The stability bench's AC operating points converge by gmin stepping at
every corner. The following table gives each row's worst figure on the decks of commit 95d3afb
(`signoff sim` of each bench at each corner, core extracted, on the core placement before the one of
section 1.3). The CI run of section 1 gives the figures of the present placement. The offset bench's
windows were lengthened after that run (section 1).

| Row | typ | slow_cold | fast_hot | fast_hot_low | Status |
|---|---|---|---|---|---|
| inl (% of span) | 0.083 | 0.119 | 0.082 | 0.096 | met |
| ring_fmin (MHz) | 1.637 | 1.019 | 2.419 | 2.309 | met |
| ring_fmax (MHz) | 2.537 | 1.786 | 3.403 | 3.293 | met |
| offset_nominal (% of span) | -0.004 | 0.040 | -0.027 | 0.024 | met |
| supply_shift (% of span) | 0.144 | 0.218 | 0.077 | | met |
| offset (% of span, 5 of 30 samples) | 1.42 (mean -0.12, sigma 0.43) | | | | met on 5 samples |
| stability (deg) | 77.2 | 77.8 | 83.6 | | met |
| core_fmin (MHz), core.toml | 1.637 | 1.019 | 2.420 | | met |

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

The whole-converter bench with every window opened twice as late, at slow_cold (about 70
CPU-minutes):

    make convert-late

The drawn core, its picture and the records outside CI (section 1.2):

    make layout
    make plot
    make mismatch
    make coupling
    make crossings
    make budget
    make margins
    make settled

One bench at one corner while designing:

    signoff sim signoff/vco_adc.toml tuning --corner typ
    signoff sim signoff/vco_adc.toml convert --corner typ

## 3 Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, regulator, v2i, ring, taps, and the levels core and vco_adc |
| benches/ | ngspice decks of the sign-off benches |
| measure/ | counting, fitting and figures of the benches (Python), tested in tests/ |
| layout/ | the Magic script that draws the core, and the script that draws its picture |
| rtl/, tb/ | the sinc3 decimator and its output gates (SystemVerilog), the logic bench and the reset test |
| model/ | the real-number model of the converter and its testbenches |
| flow/ | the decimator's OpenROAD flow script, its constraints and its generated typical power |
| signoff/ | the sign-off configurations of the converter and of the drawn core, the locked limits and the pending list |
| records/ | configurations run outside the sign-off: the convert bench with late windows, the settled-window records, mismatch at the extremes, coupling, crossings, the offset budget and the saturation margins |
| doc/ | datasheet, design review, design failures, offset budget, decimator, model and the core's picture |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
