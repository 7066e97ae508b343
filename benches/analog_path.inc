*==============================================================================
* analog_path.inc  Analog path of vco_adc for the DC benches
*==============================================================================

* Bias, regulator and core are wired as in vco_adc. Each ring tap drives the
* taps block's own input inverter, whose output carries the estimated gate
* load of the buffer and level shifter behind it. The registers sit behind the
* level shifters and do not load the rings, so they are left out of the DC
* benches to keep each run inside its CPU budget. ring_en stops both rings
* and v2i stages while bias and regulator run. The regulator's output, its fb
* input and the load rail are ports, tied together by every bench but the
* stability bench, which opens the loop and measures the load current.

* the taps block holds the tap input stage
.include spice/taps.spice

.subckt analog_path vdd vss en ring_en vref vinp vinn rail_reg rail fb

xbias  vdd vss en ireg ibias_a ibias_b bias
xreg   vdd vss en vref ireg rail_reg fb regulator
xcore  vdd rail vss ring_en vinp vinn ibias_a ibias_b tapa0 tapa1 tapa2 tapa3 tapa4
+ tapa5 tapa6 tapa7 tapa8 tapa9 tapa10 tapa11 tapa12 tapa13 tapa14 tapb0 tapb1 tapb2
+ tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12 tapb13 tapb14 core

* tap input stages
xina0  tapa0  outa0  rail vss tap_input
xinb0  tapb0  outb0  rail vss tap_input
xina1  tapa1  outa1  rail vss tap_input
xinb1  tapb1  outb1  rail vss tap_input
xina2  tapa2  outa2  rail vss tap_input
xinb2  tapb2  outb2  rail vss tap_input
xina3  tapa3  outa3  rail vss tap_input
xinb3  tapb3  outb3  rail vss tap_input
xina4  tapa4  outa4  rail vss tap_input
xinb4  tapb4  outb4  rail vss tap_input
xina5  tapa5  outa5  rail vss tap_input
xinb5  tapb5  outb5  rail vss tap_input
xina6  tapa6  outa6  rail vss tap_input
xinb6  tapb6  outb6  rail vss tap_input
xina7  tapa7  outa7  rail vss tap_input
xinb7  tapb7  outb7  rail vss tap_input
xina8  tapa8  outa8  rail vss tap_input
xinb8  tapb8  outb8  rail vss tap_input
xina9  tapa9  outa9  rail vss tap_input
xinb9  tapb9  outb9  rail vss tap_input
xina10 tapa10 outa10 rail vss tap_input
xinb10 tapb10 outb10 rail vss tap_input
xina11 tapa11 outa11 rail vss tap_input
xinb11 tapb11 outb11 rail vss tap_input
xina12 tapa12 outa12 rail vss tap_input
xinb12 tapb12 outb12 rail vss tap_input
xina13 tapa13 outa13 rail vss tap_input
xinb13 tapb13 outb13 rail vss tap_input
xina14 tapa14 outa14 rail vss tap_input
xinb14 tapb14 outb14 rail vss tap_input

* buffer and level shifter gates
xwa0  outa0  vss cparasitic c=3f
xwb0  outb0  vss cparasitic c=3f
xwa1  outa1  vss cparasitic c=3f
xwb1  outb1  vss cparasitic c=3f
xwa2  outa2  vss cparasitic c=3f
xwb2  outb2  vss cparasitic c=3f
xwa3  outa3  vss cparasitic c=3f
xwb3  outb3  vss cparasitic c=3f
xwa4  outa4  vss cparasitic c=3f
xwb4  outb4  vss cparasitic c=3f
xwa5  outa5  vss cparasitic c=3f
xwb5  outb5  vss cparasitic c=3f
xwa6  outa6  vss cparasitic c=3f
xwb6  outb6  vss cparasitic c=3f
xwa7  outa7  vss cparasitic c=3f
xwb7  outb7  vss cparasitic c=3f
xwa8  outa8  vss cparasitic c=3f
xwb8  outb8  vss cparasitic c=3f
xwa9  outa9  vss cparasitic c=3f
xwb9  outb9  vss cparasitic c=3f
xwa10 outa10 vss cparasitic c=3f
xwb10 outb10 vss cparasitic c=3f
xwa11 outa11 vss cparasitic c=3f
xwb11 outb11 vss cparasitic c=3f
xwa12 outa12 vss cparasitic c=3f
xwb12 outb12 vss cparasitic c=3f
xwa13 outa13 vss cparasitic c=3f
xwb13 outb13 vss cparasitic c=3f
xwa14 outa14 vss cparasitic c=3f
xwb14 outb14 vss cparasitic c=3f

.ends analog_path
