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

RESULTS_TABLE

## 2 Use

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, matplotlib and pytest. Only a run whose last
line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list in `signoff/pending`.

The sign-off at all corners, the main job:

    make signoff

The tests, as CI runs them (installs the packages, builds, runs pytest and the sign-off, and
prints the pending list and the CPU time of each bench):

    make check

One bench at one corner while designing:

    signoff sim signoff/vco_adc.toml convert --corner typ

## 3 Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file: bias, regulator, v2i, ring, taps, and the levels core and vco_adc |
| benches/ | ngspice decks of the sign-off benches |
| measure/ | counting, fitting and figures of the benches (Python), tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
