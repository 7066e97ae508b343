*==============================================================================
* vco_adc.spice  Top level of the VCO quantizer
*==============================================================================

.subckt vco_adc vdd vss en clk vinp vinn vref xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9
+ xa10 xa11 xa12 xa13 xa14 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11 xb12 xb13
+ xb14 vdd_sw rst_n

* bias and ring rail
xbias  vdd vss en ireg ibias_a ibias_b bias
xreg   vdd vss en vref ireg rail rail regulator

* input stages and rings
xcore  vdd rail vss en vinp vinn ibias_a ibias_b tapa0 tapa1 tapa2 tapa3 tapa4 tapa5
+ tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapb0 tapb1 tapb2 tapb3
+ tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 core

* detectors, one block per ring
* Both blocks drive vdd_sw, so their headers work in parallel. Block b's reset
* output stays internal because it equals block a's.
xtapsa vdd vss en rail clk tapa0 tapa1 tapa2 tapa3 tapa4 tapa5 tapa6 tapa7 tapa8 tapa9
+ tapa10 tapa11 tapa12 tapa13 tapa14 xa0 xa1 xa2 xa3 xa4 xa5 xa6 xa7 xa8 xa9 xa10 xa11
+ xa12 xa13 xa14 vdd_sw rst_n taps
xtapsb vdd vss en rail clk tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9
+ tapb10 tapb11 tapb12 tapb13 tapb14 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9 xb10 xb11
+ xb12 xb13 xb14 vdd_sw rst_n_b taps

.ends vco_adc
