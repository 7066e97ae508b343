convert bench: whole converter from power-down at +FS, then -FS and mid-scale
*==============================================================================
* convert.sp  Whole-circuit conversion from power-down
*==============================================================================

.include spice/vco_adc.spice
.include spice/core.spice

* supply, reference and controls
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 50n 0 51n {vdd})
vclk clk  0 pulse(0 {vdd} 100n 1n 1n 49n 100n)

* input through the divider's 50 kOhm
* +FS through the wake-up and eight samples, eight samples at -FS, then
* three clock periods at mid-scale for the supply power
vp   sp   0 pwl(0 {vcm+0.1} 1630n {vcm+0.1} 1631n {vcm-0.1} 2610n {vcm-0.1} 2611n {vcm})
vn   sn   0 pwl(0 {vcm-0.1} 1630n {vcm-0.1} 1631n {vcm+0.1} 2610n {vcm+0.1} 2611n {vcm})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

* converter
xdut vdd 0 en clk vinp vinn vref xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9 xa10 xa11 xa12
+ xa13 xa14 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14 vdd_sw
+ rst_n vco_adc

* flags load the decimator's first gates
xla0  la0  xa0  vdd_sw 0 sg13g2_inv_1
xla1  la1  xa1  vdd_sw 0 sg13g2_inv_1
xla2  la2  xa2  vdd_sw 0 sg13g2_inv_1
xla3  la3  xa3  vdd_sw 0 sg13g2_inv_1
xla4  la4  xa4  vdd_sw 0 sg13g2_inv_1
xla5  la5  xa5  vdd_sw 0 sg13g2_inv_1
xla6  la6  xa6  vdd_sw 0 sg13g2_inv_1
xla7  la7  xa7  vdd_sw 0 sg13g2_inv_1
xla8  la8  xa8  vdd_sw 0 sg13g2_inv_1
xla9  la9  xa9  vdd_sw 0 sg13g2_inv_1
xla10 la10 xa10 vdd_sw 0 sg13g2_inv_1
xla11 la11 xa11 vdd_sw 0 sg13g2_inv_1
xla12 la12 xa12 vdd_sw 0 sg13g2_inv_1
xla13 la13 xa13 vdd_sw 0 sg13g2_inv_1
xla14 la14 xa14 vdd_sw 0 sg13g2_inv_1
xlb0  lb0  xb0  vdd_sw 0 sg13g2_inv_1
xlb1  lb1  xb1  vdd_sw 0 sg13g2_inv_1
xlb2  lb2  xb2  vdd_sw 0 sg13g2_inv_1
xlb3  lb3  xb3  vdd_sw 0 sg13g2_inv_1
xlb4  lb4  xb4  vdd_sw 0 sg13g2_inv_1
xlb5  lb5  xb5  vdd_sw 0 sg13g2_inv_1
xlb6  lb6  xb6  vdd_sw 0 sg13g2_inv_1
xlb7  lb7  xb7  vdd_sw 0 sg13g2_inv_1
xlb8  lb8  xb8  vdd_sw 0 sg13g2_inv_1
xlb9  lb9  xb9  vdd_sw 0 sg13g2_inv_1
xlb10 lb10 xb10 vdd_sw 0 sg13g2_inv_1
xlb11 lb11 xb11 vdd_sw 0 sg13g2_inv_1
xlb12 lb12 xb12 vdd_sw 0 sg13g2_inv_1
xlb13 lb13 xb13 vdd_sw 0 sg13g2_inv_1
xlb14 lb14 xb14 vdd_sw 0 sg13g2_inv_1

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

save v(vdd) i(vdd) v(en) v(clk) v(sp) v(sn) v(rst_n) v(xdut.rail) v(xdut.xcore.itune_a)
+ v(xdut.xcore.tune_a) v(xdut.xcore.itune_b) v(xdut.xcore.tune_b) v(xdut.tapa0)
+ v(xdut.tapa1) v(xdut.tapa2) v(xdut.tapa3) v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6)
+ v(xdut.tapa7) v(xdut.tapa8) v(xdut.tapa9) v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12)
+ v(xdut.tapa13) v(xdut.tapa14) v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3)
+ v(xdut.tapb4) v(xdut.tapb5) v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9)
+ v(xdut.tapb10) v(xdut.tapb11) v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14) v(xa0)
+ v(xa1) v(xa2) v(xa3) v(xa4) v(xa5) v(xa6) v(xa7) v(xa8) v(xa9) v(xa10) v(xa11) v(xa12)
+ v(xa13) v(xa14) v(xb0) v(xb1) v(xb2) v(xb3) v(xb4) v(xb5) v(xb6) v(xb7) v(xb8) v(xb9)
+ v(xb10) v(xb11) v(xb12) v(xb13) v(xb14)
* A 1 ns maximum step let one Newton step span a whole level-restore flip,
* which stopped the run every 20 to 50 ns at typ. At 0.25 ns it took the
* same number of iterations and did not stop in a 100 ns test.
tran 0.5n 3160n 0 0.25n
wrdata convert.txt v(vdd) i(vdd) v(en) v(clk) v(sp) v(sn) v(rst_n) v(xdut.rail)
+ v(xdut.xcore.itune_a) v(xdut.xcore.tune_a) v(xdut.xcore.itune_b)
+ v(xdut.xcore.tune_b) v(xdut.tapa0) v(xdut.tapa1) v(xdut.tapa2) v(xdut.tapa3)
+ v(xdut.tapa4) v(xdut.tapa5) v(xdut.tapa6) v(xdut.tapa7) v(xdut.tapa8) v(xdut.tapa9)
+ v(xdut.tapa10) v(xdut.tapa11) v(xdut.tapa12) v(xdut.tapa13) v(xdut.tapa14)
+ v(xdut.tapb0) v(xdut.tapb1) v(xdut.tapb2) v(xdut.tapb3) v(xdut.tapb4) v(xdut.tapb5)
+ v(xdut.tapb6) v(xdut.tapb7) v(xdut.tapb8) v(xdut.tapb9) v(xdut.tapb10) v(xdut.tapb11)
+ v(xdut.tapb12) v(xdut.tapb13) v(xdut.tapb14) v(xa0) v(xa1) v(xa2) v(xa3) v(xa4) v(xa5)
+ v(xa6) v(xa7) v(xa8) v(xa9) v(xa10) v(xa11) v(xa12) v(xa13) v(xa14) v(xb0) v(xb1)
+ v(xb2) v(xb3) v(xb4) v(xb5) v(xb6) v(xb7) v(xb8) v(xb9) v(xb10) v(xb11) v(xb12)
+ v(xb13) v(xb14)
.endc

.end
