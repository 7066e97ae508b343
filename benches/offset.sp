offset bench: mid-scale and +FS under one mismatch sample, clock held low
*==============================================================================
* offset.sp  Untrimmed offset under mismatch
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* supply, reference and controls
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 50n 0 51n {vdd})

* Input timing
* Mid-scale from the enable, then +FS. The mid-scale window opens 0.9 us after
* en, once ring A minus ring B is within 0.1% of span at slow_cold and typ.
* The +FS window only scales the offset, so it opens 0.55 us after its step,
* when the difference is within 1% of span at slow_cold. Each window holds 1.6
* periods of the slower ring at typ (1.64 MHz at +FS, 2.08 MHz at mid-scale),
* because mismatch moved both rings alike by up to 20% over the 30 samples and
* one window of 1.2 periods held 30 transitions. late stretches every opening
* and keeps every window, and the settled-window record runs late = 2.
.param late    = 1
.param wake    = {late*0.9e-6}
.param opening = {late*0.55e-6}
.param t1      = {50e-9 + wake + 0.80e-6}
.param tstop   = {t1 + opening + 1.00e-6}

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm} {t1} {vcm} {t1+1e-9} {vcm+0.1})
vn   sn   0 pwl( 0 {vcm} {t1} {vcm} {t1+1e-9} {vcm-0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path


.options method=gear reltol=1e-4
.tran 0.5n {tstop} 0 1n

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
run
wrdata offset.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
rusage everything
.endc

.end
