powerdown bench: supply current with en low and the clock stopped
*==============================================================================
* powerdown.sp  Power-down supply current
*==============================================================================

.include spice/vco_adc.spice
.include spice/core.spice

* supply, reference and controls
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 0
vclk clk  0 0

* input through the divider's 50 kOhm
vp   sp   0 pwl( 0 {vcm})
vn   sn   0 pwl( 0 {vcm})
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
tran 10n 20u 0 100n
meas tran supply avg i(vdd) from=15u to=20u
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
rusage everything
.endc

.end
