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

All figures below come from one run, `make check` on a clean clone of commit 52d5c08
(signoff run of signoff/vco_adc.toml), and all are simulated on the schematic with estimated wire
loads. Nothing is simulated on an extracted layout or on the model yet. The following table gives
the worst figure of each row over the corners and common modes it is judged at.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| wakeup | at most 1 us | no figure | convert bench | pending |
| inl | at most 0.5% of span | 0.589% | slow_cold, vcm 0.77 V | pending |
| ring_fmin | at least 0.5 MHz | 0.503 MHz | slow_cold, vcm 0.77 V | met |
| ring_fmax | at most 4 MHz | 3.04 MHz | fast_hot, vcm 0.83 V | met |
| supply_shift | at most 1% of span | 2.14% | fast_hot | pending |
| offset | \|mean\| + 3 sigma at most 3% of span | 7.58% (mean -0.88%, sigma 2.24%, 30 samples) | typ | pending |
| offset_nominal | within 3% of span | -0.246% | fast_hot, vcm 0.83 V | met |
| power | at most 200 uW | no figure | convert bench | pending |
| powerdown | at most 2 uA | 0.303 uA | fast_hot | met |
| function | 0 transitions missed | no figure | convert bench | pending |
| function_typ | at least 4 LSB | no figure | convert bench | pending |
| stability | at least 45 deg | 67.2 deg at typ, 76.7 deg at fast_hot, no figure at slow_cold | stability bench | pending |
| startup | 0.99 to 1.01 | 0.999995 to 1.000008 | every corner | met |
| sndr, model_agreement | | not built | | pending |
| logic and flow rows | | not built | | pending |

The convert bench, the only whole-circuit transient, stops with ngspice's 'timestep too small' at
0.21 us after en at fast_hot and 0.38 us at typ, and did not finish within 30 minutes at slow_cold.
The bench is now cut at 10 minutes a run until this is mended.
Its cause is not found yet and is described in doc/failures.rst. The stability bench also reports
the rail's wake-up from en to within 1%: 0.40 us at typ and 0.31 us at fast_hot in the same run,
and 0.42 us at slow_cold in a separate `signoff sim` of that bench, whose AC part has no result there.
The planted dead start-up fault is caught by the startup row.

## 2 Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list in `signoff/pending`.

The sign-off at all corners, the main job:

    make signoff

The tests, as CI runs them (installs the packages, builds, runs pytest, the sign-off and beside it
the whole-converter transient at typ, then prints the pending list and the CPU time of each bench):

    make check

The whole-converter transient at every corner of its rows, outside CI (about an hour of one core a
corner):

    make convert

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
