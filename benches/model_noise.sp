model noise bench: tuning-node noise of both rings at mid-scale
*==============================================================================
* model_noise.sp  Tuning-path noise for the model's estimate
*==============================================================================

* Run by measure.model, which puts the kit's header and the cells in front.
* The blocks are wired as in analog_path.inc, with the tap nets at this level.
* Every source is DC at its running level, so that the operating point is the
* running one.

* The DC point of a running ring has every starved stage balanced between two
* current sources, which took minutes to solve and then failed. Tap 0 of each
* ring is therefore held at vss, so that every stage settles to a rail. The
* tuning nodes keep the bias of operation, because each is a diode fed by its
* V-to-I drains.

vdd  vdd  0 {vdd}
vref vref 0 {vref}
ven  en   0 {vdd}

* input through the divider's 50 kOhm
vp   sp   0 dc {vcm} ac 1
vn   sn   0 dc {vcm}
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* analog path
xbias  vdd 0 en ireg ibias_a ibias_b bias
xreg   vdd 0 en vref ireg rail rail regulator
xcore  vdd rail 0 en vinp vinn ibias_a ibias_b tapa0 tapa1 tapa2 tapa3 tapa4
+ tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapb0 tapb1 tapb2
+ tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 core

* rings held
vhold_a tapa0 0 0
vhold_b tapb0 0 0

* tap input stages
xina0  tapa0  outa0  rail 0 tap_input
xinb0  tapb0  outb0  rail 0 tap_input
xina1  tapa1  outa1  rail 0 tap_input
xinb1  tapb1  outb1  rail 0 tap_input
xina2  tapa2  outa2  rail 0 tap_input
xinb2  tapb2  outb2  rail 0 tap_input
xina3  tapa3  outa3  rail 0 tap_input
xinb3  tapb3  outb3  rail 0 tap_input
xina4  tapa4  outa4  rail 0 tap_input
xinb4  tapb4  outb4  rail 0 tap_input
xina5  tapa5  outa5  rail 0 tap_input
xinb5  tapb5  outb5  rail 0 tap_input
xina6  tapa6  outa6  rail 0 tap_input
xinb6  tapb6  outb6  rail 0 tap_input
xina7  tapa7  outa7  rail 0 tap_input
xinb7  tapb7  outb7  rail 0 tap_input
xina8  tapa8  outa8  rail 0 tap_input
xinb8  tapb8  outb8  rail 0 tap_input
xina9  tapa9  outa9  rail 0 tap_input
xinb9  tapb9  outb9  rail 0 tap_input
xina10 tapa10 outa10 rail 0 tap_input
xinb10 tapb10 outb10 rail 0 tap_input
xina11 tapa11 outa11 rail 0 tap_input
xinb11 tapb11 outb11 rail 0 tap_input
xina12 tapa12 outa12 rail 0 tap_input
xinb12 tapb12 outb12 rail 0 tap_input
xina13 tapa13 outa13 rail 0 tap_input
xinb13 tapb13 outb13 rail 0 tap_input
xina14 tapa14 outa14 rail 0 tap_input
xinb14 tapb14 outb14 rail 0 tap_input

* buffer and level shifter gates
xwa0  outa0  0 cparasitic c=3f
xwb0  outb0  0 cparasitic c=3f
xwa1  outa1  0 cparasitic c=3f
xwb1  outb1  0 cparasitic c=3f
xwa2  outa2  0 cparasitic c=3f
xwb2  outb2  0 cparasitic c=3f
xwa3  outa3  0 cparasitic c=3f
xwb3  outb3  0 cparasitic c=3f
xwa4  outa4  0 cparasitic c=3f
xwb4  outb4  0 cparasitic c=3f
xwa5  outa5  0 cparasitic c=3f
xwb5  outb5  0 cparasitic c=3f
xwa6  outa6  0 cparasitic c=3f
xwb6  outb6  0 cparasitic c=3f
xwa7  outa7  0 cparasitic c=3f
xwb7  outb7  0 cparasitic c=3f
xwa8  outa8  0 cparasitic c=3f
xwb8  outb8  0 cparasitic c=3f
xwa9  outa9  0 cparasitic c=3f
xwb9  outb9  0 cparasitic c=3f
xwa10 outa10 0 cparasitic c=3f
xwb10 outb10 0 cparasitic c=3f
xwa11 outa11 0 cparasitic c=3f
xwb11 outb11 0 cparasitic c=3f
xwa12 outa12 0 cparasitic c=3f
xwb12 outb12 0 cparasitic c=3f
xwa13 outa13 0 cparasitic c=3f
xwb13 outb13 0 cparasitic c=3f
xwa14 outa14 0 cparasitic c=3f
xwb14 outb14 0 cparasitic c=3f

* differential tuning node, a probe outside the converter
bdiff tune_diff 0 v=v(xcore.tune_a)-v(xcore.tune_b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

noise v(tune_diff) vp dec 10 1 10meg
setplot noise1
wrdata model_noise.txt onoise_spectrum
rusage everything
.endc

.end
