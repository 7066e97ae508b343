model DC bench: ring frequencies at nine fit inputs and five check inputs, clock held low
*==============================================================================
* model_dc.sp  Ring tuning curves for the model and its check points
*==============================================================================

* Run by measure.model, which puts the kit's header and the cells in front and
* the analog path of benches/analog_path.inc in place of its include.

vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 100n 0 101n {vdd})

* Input timing
* Fit inputs at -200, -150, -100, -50, 0, +50, +100, +150 and +200 mV, as in
* the tuning bench, with check inputs at -175, -75, +25, +75 and +175 mV
* between them. Every window opens 0.7 us after its step (1.2 us after en),
* when ring A minus ring B has settled to 0.1% of span at every corner. The
* fit windows are those of the tuning bench. Each check window lasts 1 us,
* because it is scored on phase and needs no whole period.
.param wake    = 1.2e-6
.param opening = 0.7e-6
.param t1      = {100e-9 + wake + 1.10e-6}
.param t2      = {t1  + opening + 1.00e-6}
.param t3      = {t2  + opening + 1.00e-6}
.param t4      = {t3  + opening + 0.95e-6}
.param t5      = {t4  + opening + 1.00e-6}
.param t6      = {t5  + opening + 0.85e-6}
.param t7      = {t6  + opening + 0.80e-6}
.param t8      = {t7  + opening + 1.00e-6}
.param t9      = {t8  + opening + 0.85e-6}
.param t10     = {t9  + opening + 1.00e-6}
.param t11     = {t10 + opening + 0.95e-6}
.param t12     = {t11 + opening + 1.00e-6}
.param t13     = {t12 + opening + 1.00e-6}
.param tstop   = {t13 + opening + 1.10e-6}

* input through the divider's 50 kOhm
vp   sp   0 pwl(0 {vcm-0.1} {t1} {vcm-0.1} {t1+1e-9} {vcm-0.0875} {t2} {vcm-0.0875}
+ {t2+1e-9} {vcm-0.075} {t3} {vcm-0.075} {t3+1e-9} {vcm-0.05} {t4} {vcm-0.05}
+ {t4+1e-9} {vcm-0.0375} {t5} {vcm-0.0375} {t5+1e-9} {vcm-0.025} {t6} {vcm-0.025}
+ {t6+1e-9} {vcm} {t7} {vcm} {t7+1e-9} {vcm+0.0125} {t8} {vcm+0.0125}
+ {t8+1e-9} {vcm+0.025} {t9} {vcm+0.025} {t9+1e-9} {vcm+0.0375} {t10} {vcm+0.0375}
+ {t10+1e-9} {vcm+0.05} {t11} {vcm+0.05} {t11+1e-9} {vcm+0.075} {t12} {vcm+0.075}
+ {t12+1e-9} {vcm+0.0875} {t13} {vcm+0.0875} {t13+1e-9} {vcm+0.1})
vn   sn   0 pwl(0 {vcm+0.1} {t1} {vcm+0.1} {t1+1e-9} {vcm+0.0875} {t2} {vcm+0.0875}
+ {t2+1e-9} {vcm+0.075} {t3} {vcm+0.075} {t3+1e-9} {vcm+0.05} {t4} {vcm+0.05}
+ {t4+1e-9} {vcm+0.0375} {t5} {vcm+0.0375} {t5+1e-9} {vcm+0.025} {t6} {vcm+0.025}
+ {t6+1e-9} {vcm} {t7} {vcm} {t7+1e-9} {vcm-0.0125} {t8} {vcm-0.0125}
+ {t8+1e-9} {vcm-0.025} {t9} {vcm-0.025} {t9+1e-9} {vcm-0.0375} {t10} {vcm-0.0375}
+ {t10+1e-9} {vcm-0.05} {t11} {vcm-0.05} {t11+1e-9} {vcm-0.075} {t12} {vcm-0.075}
+ {t12+1e-9} {vcm-0.0875} {t13} {vcm-0.0875} {t13+1e-9} {vcm-0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path with the tap input stages
.include benches/analog_path.inc
xdut vdd 0 en en vref vinp vinn rail rail rail analog_path

* reltol 1e-3 as in the tuning bench
.options method=gear reltol=1e-3
.tran 0.5n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(vdd) v(en) v(sp) v(sn) v(xdut.xcore.itune_a) v(xdut.xcore.tune_a)
+ v(xdut.xcore.itune_b) v(xdut.xcore.tune_b) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
run
wrdata model_dc.txt v(vdd) v(en) v(sp) v(sn) v(xdut.xcore.itune_a) v(xdut.xcore.tune_a)
+ v(xdut.xcore.itune_b) v(xdut.xcore.tune_b) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2)
+ v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8)
+ v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13)
+ v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4)
+ v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10)
+ v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14)
rusage everything
.endc

.end
