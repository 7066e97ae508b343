tuning bench: ring frequencies at nine DC inputs, clock held low
*==============================================================================
* tuning.sp  Ring tuning curves at nine DC inputs
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* supply, reference and controls
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 100n 0 101n {vdd})

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm-0.1} 3900n {vcm-0.1} 3901n {vcm-0.075} 6000n {vcm-0.075}
+ 6001n {vcm-0.05} 7950n {vcm-0.05} 7951n {vcm-0.025} 9750n {vcm-0.025} 9751n {vcm}
+ 11450n {vcm} 11451n {vcm+0.025} 13250n {vcm+0.025} 13251n {vcm+0.05} 15200n {vcm+0.05}
+ 15201n {vcm+0.075} 17300n {vcm+0.075} 17301n {vcm+0.1})
vn   sn   0 pwl( 0 {vcm+0.1} 3900n {vcm+0.1} 3901n {vcm+0.075} 6000n {vcm+0.075}
+ 6001n {vcm+0.05} 7950n {vcm+0.05} 7951n {vcm+0.025} 9750n {vcm+0.025} 9751n {vcm}
+ 11450n {vcm} 11451n {vcm-0.025} 13250n {vcm-0.025} 13251n {vcm-0.05} 15200n {vcm-0.05}
+ 15201n {vcm-0.075} 17300n {vcm-0.075} 17301n {vcm-0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path


* reltol 1e-3 moved no figure by more than 0.025% of span or 0.0012 MHz
* against 1e-4 (typ vcm 0.77, slow_cold both vcm) and saves about a fifth of
* the run time.
.options method=gear reltol=1e-3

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
tran 0.5n 19700n 0 1n
wrdata tuning.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
.endc

.end
