coupling bench: ring phase difference after a quarter-period kick, clock held low
*==============================================================================
* coupling.sp  Pull between the two rings near the offset point
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* hold level, differential, from mid-scale
.param hold = 0.002

* supply, reference and controls
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 50n 0 51n {vdd})

*------------------------------------------------------------------------------
* Input through the divider's 50 kOhm
*------------------------------------------------------------------------------
* The rings wake in phase at mid-scale. +30 mV for 1.6 us moves them about a
* quarter period apart and -30 mV for 3.6 us about a quarter period the other
* way, and each kick is followed by a 10 us hold near the offset point. The
* two holds see opposite signs of the fundamental pull, and their own drift
* sweeps the pull of the higher harmonics.
vp   sp   0 pwl( 0 {vcm} 1000n {vcm} 1001n {vcm+0.015} 2600n {vcm+0.015} 2601n
+ {vcm+hold/2} 12600n {vcm+hold/2} 12601n {vcm-0.015} 16200n {vcm-0.015} 16201n
+ {vcm+hold/2})
vn   sn   0 pwl( 0 {vcm} 1000n {vcm} 1001n {vcm-0.015} 2600n {vcm-0.015} 2601n
+ {vcm-hold/2} 12600n {vcm-hold/2} 12601n {vcm+0.015} 16200n {vcm+0.015} 16201n
+ {vcm-hold/2})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path

* The maximum step is 0.5 ns. At 1 ns the time steps that the two rings share
* added about 3 kHz to the ripple of their differential frequency, which reads
* as pull; at 0.25 ns no figure moved by more than 1%.
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2) v(xdut.tapa3)
+ v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8) v(xdut.tapa9)
+ v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13) v(xdut.tapa14)
+ v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4) v(xdut.tapb5)
+ v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10) v(xdut.tapb11)
+ v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
tran 0.25n 26200n 0 0.5n
wrdata coupling.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
.endc

.end
