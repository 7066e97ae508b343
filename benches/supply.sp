supply bench: +FS and -FS at vdd and after 100 mV supply steps within range
*==============================================================================
* supply.sp  Output shift for 100 mV supply steps
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* supply steps stay inside 1.08 to 1.32 V
.param step_one = {vdd + 0.1 <= 1.3201 ? 0.1 : -0.1}
.param step_two = {vdd - 0.1 >= 1.0799 ? -0.1 : step_one}

* supply, reference and controls
vdd  vdd  0 pwl( 0 {vdd} 6650n {vdd} 6750n {vdd+step_one} 12300n {vdd+step_one} 12400n
+ {vdd+step_two})
vref vref 0 {vref}

* en follows every supply step, because a high level below vdd leaves PMOS
* gates driven by en partly on.
ven  en   0 pwl( 0 0 100n 0 101n {vdd} 6650n {vdd} 6750n {vdd+step_one} 12300n {vdd+step_one}
+ 12400n {vdd+step_two})

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm+0.1} 3900n {vcm+0.1} 3901n {vcm-0.1} 6650n {vcm-0.1} 6651n
+ {vcm+0.1} 9550n {vcm+0.1} 9551n {vcm-0.1} 12300n {vcm-0.1} 12301n {vcm+0.1} 15200n
+ {vcm+0.1} 15201n {vcm-0.1})
vn   sn   0 pwl( 0 {vcm-0.1} 3900n {vcm-0.1} 3901n {vcm+0.1} 6650n {vcm+0.1} 6651n
+ {vcm-0.1} 9550n {vcm-0.1} 9551n {vcm+0.1} 12300n {vcm+0.1} 12301n {vcm-0.1} 15200n
+ {vcm-0.1} 15201n {vcm+0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path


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
tran 0.5n 17950n 0 1n
wrdata supply.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
.endc

.end
