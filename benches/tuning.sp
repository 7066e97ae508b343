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

* Input timing
* Each window opens once ring A minus ring B is within 0.1% of span at every
* corner (1.2 us after en, 0.7 us after each 50 mV step) and holds 1.1
* periods of the slower ring at slow_cold (1.02 MHz at full scale, 1.41 MHz
* at mid-scale). late stretches every opening and keeps every window, and
* the settled-window record runs late = 2.
.param late    = 1
.param wake    = {late*1.2e-6}
.param opening = {late*0.7e-6}
.param t1      = {100e-9 + wake + 1.10e-6}
.param t2      = {t1 + opening + 1.00e-6}
.param t3      = {t2 + opening + 0.95e-6}
.param t4      = {t3 + opening + 0.85e-6}
.param t5      = {t4 + opening + 0.80e-6}
.param t6      = {t5 + opening + 0.85e-6}
.param t7      = {t6 + opening + 0.95e-6}
.param t8      = {t7 + opening + 1.00e-6}
.param tstop   = {t8 + opening + 1.10e-6}

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm-0.1} {t1} {vcm-0.1} {t1+1e-9} {vcm-0.075} {t2} {vcm-0.075}
+ {t2+1e-9} {vcm-0.05} {t3} {vcm-0.05} {t3+1e-9} {vcm-0.025} {t4} {vcm-0.025} {t4+1e-9} {vcm}
+ {t5} {vcm} {t5+1e-9} {vcm+0.025} {t6} {vcm+0.025} {t6+1e-9} {vcm+0.05} {t7} {vcm+0.05}
+ {t7+1e-9} {vcm+0.075} {t8} {vcm+0.075} {t8+1e-9} {vcm+0.1})
vn   sn   0 pwl( 0 {vcm+0.1} {t1} {vcm+0.1} {t1+1e-9} {vcm+0.075} {t2} {vcm+0.075}
+ {t2+1e-9} {vcm+0.05} {t3} {vcm+0.05} {t3+1e-9} {vcm+0.025} {t4} {vcm+0.025} {t4+1e-9} {vcm}
+ {t5} {vcm} {t5+1e-9} {vcm-0.025} {t6} {vcm-0.025} {t6+1e-9} {vcm-0.05} {t7} {vcm-0.05}
+ {t7+1e-9} {vcm-0.075} {t8} {vcm-0.075} {t8+1e-9} {vcm-0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path


* reltol 1e-3 moved no figure by more than 0.025% of span or 0.0012 MHz
* against 1e-4 (typ vcm 0.77, slow_cold both vcm) and saves about a fifth of
* the run time.
.options method=gear reltol=1e-3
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
wrdata tuning.txt v(vdd) v(en) v(sp) v(sn) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
rusage everything
.endc

.end
