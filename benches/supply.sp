supply bench: +FS and -FS at vdd and after 100 mV supply steps within range
*==============================================================================
* supply.sp  Output shift for 100 mV supply steps
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* supply steps stay inside 1.08 to 1.32 V
.param step_one = {vdd + 0.1 <= 1.3201 ? 0.1 : -0.1}
.param step_two = {vdd - 0.1 >= 1.0799 ? -0.1 : step_one}

* Input timing
* Each window opens once ring A minus ring B is within 0.1% of span at every
* corner (1.2 us after en, 0.9 us after each full-scale step, with or without
* its supply step) and holds 1.1 periods of the slower ring at slow_cold
* (1.02 MHz). late stretches every opening and keeps every window, and the
* settled-window record runs late = 2.
.param late    = 1
.param wake    = {late*1.2e-6}
.param opening = {late*0.9e-6}
.param window  = 1.1e-6
.param t1      = {100e-9 + wake + window}
.param t2      = {t1 + opening + window}
.param t3      = {t2 + opening + window}
.param t4      = {t3 + opening + window}
.param t5      = {t4 + opening + window}
.param tstop   = {t5 + opening + window}

* supply, reference and controls
vdd  vdd  0 pwl( 0 {vdd} {t2} {vdd} {t2+100e-9} {vdd+step_one} {t4} {vdd+step_one}
+ {t4+100e-9} {vdd+step_two})
vref vref 0 {vref}

* en follows every supply step, because a high level below vdd leaves PMOS
* gates driven by en partly on.
ven  en   0 pwl( 0 0 100n 0 101n {vdd} {t2} {vdd} {t2+100e-9} {vdd+step_one} {t4}
+ {vdd+step_one} {t4+100e-9} {vdd+step_two})

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm+0.1} {t1} {vcm+0.1} {t1+1e-9} {vcm-0.1} {t2} {vcm-0.1} {t2+1e-9}
+ {vcm+0.1} {t3} {vcm+0.1} {t3+1e-9} {vcm-0.1} {t4} {vcm-0.1} {t4+1e-9} {vcm+0.1} {t5}
+ {vcm+0.1} {t5+1e-9} {vcm-0.1})
vn   sn   0 pwl( 0 {vcm-0.1} {t1} {vcm-0.1} {t1+1e-9} {vcm+0.1} {t2} {vcm+0.1} {t2+1e-9}
+ {vcm-0.1} {t3} {vcm-0.1} {t3+1e-9} {vcm+0.1} {t4} {vcm+0.1} {t4+1e-9} {vcm-0.1} {t5}
+ {vcm-0.1} {t5+1e-9} {vcm+0.1})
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
wrdata supply.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
rusage everything
.endc

.end
