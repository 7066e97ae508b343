powerdown bench: supply current with en low and the clock stopped
*==============================================================================
* powerdown.sp  Power-down supply current
*==============================================================================

.include spice/vco_adc.spice
.include spice/core.spice
.include spice/decimator.spice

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

* decimator on vdd_sw, its output gates on vdd
xdec  clk rst_n xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9 xa10 xa11 xa12 xa13 xa14
+ xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13 xb14
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12
+ word13 word14 word15 strobe vdd_sw 0 decimator
xout  en word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11
+ word12 word13 word14 word15 strobe dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 valid vdd 0 decimator_out

* The unpowered decimator defeats gmin stepping, which cost 2000 Newton
* iterations before source stepping found the operating point. Source
* stepping alone gives the same current in a fifth of the time.
.options method=gear reltol=1e-4 klu gminsteps=0

.control
tran 10n 20u 0 100n
meas tran supply avg i(vdd) from=15u to=20u
let supply_ua = -supply * 1e6
echo "supply_ua = $&supply_ua"
rusage everything
.endc

.end
