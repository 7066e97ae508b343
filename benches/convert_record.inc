*==============================================================================
* convert_record.inc  Sources, converter and record of the convert decks
*==============================================================================

* supply, reference and controls
* Every enable and clock edge has a point at its middle. ngspice cuts its time
* step at each point, so the step is short where the gates behind the edge
* switch. Without it the step had grown back to 0.25 ns by mid-edge, and the
* run stopped there at nearly every clock edge at fast_hot.
vdd  vdd  0 {vdd}
vref vref 0 {vref}

ven  en   0 pwl(0 0 50n 0 50.5n {vdd/2} 51n {vdd})
vclk clk  0 pwl(0 0 100n 0 100.5n {vdd/2} 101n {vdd} 150n {vdd} 150.5n {vdd/2} 151n 0 200n 0)
+ r=100n

* converter with the decimator's first gates
.include benches/convert.inc

* KLU: at -40 C Sparse 1.3's pivot order filled its factors, 1.5 s an iteration
.options method=gear reltol=1e-4 klu

* The deck's own control block runs the transient before this one writes it.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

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
