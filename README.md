# vco_adc

vco_adc is the housekeeping ADC of an IHP SG13G2 power-management chip. It reads battery and rail
voltages in bursts through an on-chip divider and sleeps between them, so its analog path must wake
from power-down to settled within 1 us. The quantizer is a pair of 15-stage current-starved ring
oscillators on a regulated 0.85 V rail. The input is swapped between the two rings, every ring tap
is caught by two registers and an XOR gate, and the difference of the two transition counts is a
first-order noise-shaped, open-loop conversion. Subtracting the counts cancels offset, the common
drift of the centre frequency and even-order bending of the tuning curves.

```
 vinp ──► v2i A (vinp, vinn) ──► ring A ──► taps A ──► xa[14:0] ──┐
 vinn ──► v2i B (vinn, vinp) ──► ring B ──► taps B ──► xb[14:0] ──┤
             ▲ ibias                ▲ rail 0.85 V      │ vdd_sw    ▼
 en ──► bias (weak-inversion beta multiplier) ─► regulator ◄─ vref   decimator (sinc3, /64)
 clk ─────────────────────────────────────────────► taps, decimator
```

Every block is a hand-written SPICE subcircuit on the PDK's sg13_lv devices, rppd resistors and
cap_cmim capacitors. The registers and XOR gates are the kit's sg13g2_stdcell transistor netlists.

## 1 Results

Every figure below is simulated on the schematic. The DC benches carry an estimated gate and wire
load of 3 fF on each tap input stage; no other wire load is estimated yet, and nothing is simulated
on an extracted layout or on the model. The sign-off rows come from `make check` on clean clones of
commits ae7da69, 8b67a54 and 55957a0 (`signoff run signoff/vco_adc.toml`), which gave the same
figures; the last ran in 14 minutes on 8 cores and 97 CPU-minutes. The
four rows of the whole-converter transient have no figure from the present convert bench yet
(section 1.1). The following table gives the worst figure of each row over the corners and common
modes it is judged at.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| wakeup | at most 1 us | 0.322 us at typ in a run of an earlier deck (section 1.1) | convert bench | pending (CPU budget) |
| inl | at most 0.5% of span | 1.18% | fast_hot_low, vcm 0.77 V | pending |
| ring_fmin | at least 0.5 MHz | 0.507 MHz | slow_cold, vcm 0.77 V | met |
| ring_fmax | at most 4 MHz | 3.06 MHz | fast_hot, vcm 0.83 V | met |
| supply_shift | at most 1% of span | 2.16% | fast_hot | pending |
| offset | \|mean\| + 3 sigma at most 3% of span | 7.97% (mean -0.63%, sigma 2.45%, 30 samples) | typ | pending |
| offset_nominal | within 3% of span | -0.195% | slow_cold, vcm 0.77 V | met |
| power | at most 200 uW | no figure | convert bench, typ | pending (CPU budget) |
| powerdown | at most 2 uA | 0.320 uA | fast_hot | met |
| function | 0 transitions missed | no figure | convert bench | pending (CPU budget) |
| function_typ | at least 4 LSB | no figure | convert bench, typ | pending (CPU budget) |
| stability | at least 45 deg | 63.0 deg at typ, 72.7 deg at fast_hot, 53.9 deg at slow_cold for one of two loads and no figure for the other | stability bench | pending |
| startup | 0.99 to 1.01 | 0.999995 to 1.000008 | every corner | met |
| sndr, model_agreement | | not built | | pending |
| logic and flow rows | | not built | | pending |

INL per corner, worst of the two common modes: 0.562% at typ, 0.581% at slow_cold, 0.136% at
fast_hot and 1.18% at fast_hot_low. The planted dead start-up fault is caught by the startup row.

### 1.1 Whole-converter transient

The convert bench wakes the converter from power-down at +FS, counts eight clock samples there and
eight at -FS, and measures the supply power over three clock periods at mid-scale (3.16 us). ngspice
takes about 16.5 CPU-minutes per simulated microsecond of the running converter at typ, so one corner
costs about an hour of one core, and the three corners of its rows do not fit the sign-off's CPU
budget beside the other benches. The bench therefore runs from records/vco_adc.toml, with
`make convert` at every corner or `make convert-typ`, outside CI, and its rows stay on the pending
list with that reason. The kit's models still stop the transient now and then, so the bench restarts
from the last accepted point (measure/transient.py), and each run prints its restarts.

The runs of the bench so far are listed in the following table. None of them has given all four
figures of the present deck.

| Run | Circuit and deck | Result |
|---|---|---|
| typ, bench command outside CI | ring load 4.55 um (before its 2% trim), -FS step at 1650 ns | ran to 3.11 us with 8 restarts in 78 CPU-minutes on a loaded machine; settle_us 0.322 (rail 0.322 us, tuning current 0.191 us), 10 samples at +FS; then no figure, because the -FS step left seven samples |
| fast_hot, bench command outside CI | as above | stopped a thirteenth time at 1.92 us, over the limit of 12 restarts then in force (now 30) |
| slow_cold, bench command outside CI | as above | no stop in its first 90 minutes; ended unfinished |
| typ, `make check` on a clean clone of 8b67a54 | present circuit and deck | ran to the end of its record (3.16 us) with four restarts in 70 CPU-minutes, then lost its result: the segment runner wrote the last segment's length to six digits and took its end for an early stop. The runner is mended and tested; the bench was not run again. |

### 1.2 Records outside CI

The following runs were made once while designing, by `signoff sim` of one bench at one corner or by
ngspice on the deck that it wrote. The tuning records at typ are of the circuit before the ring's
odd-tap presets; the others are of the circuit of commit ae7da69.

| Record | Run | Result |
|---|---|---|
| Half step, tuning bench | typ, vcm 0.77 V, maximum step 1 ns and 0.5 ns | INL 0.5635 and 0.5634% of span, fmin 1.2214 and 1.2217 MHz, fmax 2.4091 and 2.4116 MHz, offset_nominal -0.097 and -0.083% |
| Half step, supply bench | typ, maximum step 1 ns and 0.5 ns | shift 0.369 and 0.366% of span |
| Tolerance, tuning bench | reltol 1e-4 and 1e-3 at typ, vcm 0.77 V | INL 0.5635 and 0.5640%, fmin 1.2214 and 1.2212 MHz, fmax 2.4091 and 2.4079 MHz, offset_nominal -0.097 and -0.094% |
| Tolerance, tuning bench | reltol 1e-4 and 1e-3 at slow_cold, vcm 0.77 and 0.83 V | INL 0.576 and 0.581%, 0.542 and 0.546%; fmin and fmax within 0.0003 MHz; offset_nominal -0.205 and -0.195%, -0.148 and -0.124% |

Every figure moved by less than a tenth of its limit, so the tuning bench runs at reltol 1e-3 and
every bench keeps its 1 ns maximum step, except the convert bench at 0.25 ns (doc/failures.rst).

## 2 Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list in `signoff/pending`.

The sign-off at all corners, the main job:

    make signoff

The tests, as CI runs them (installs the packages, builds, runs pytest and the sign-off, then prints
the pending list and the CPU time of each bench):

    make check

The whole-converter transient at every corner of its rows, or at typ alone, outside CI (about an
hour of one core a corner):

    make convert
    make convert-typ

One bench at one corner while designing:

    signoff sim signoff/vco_adc.toml tuning --corner typ
    signoff sim records/vco_adc.toml convert --corner typ

## 3 Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, regulator, v2i, ring, taps, and the levels core and vco_adc |
| benches/ | ngspice decks of the sign-off benches |
| measure/ | counting, fitting and figures of the benches (Python), tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| records/ | the configuration of the whole-converter transient, run outside the sign-off |
| doc/ | design review and design failures |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
