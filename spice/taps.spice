*==============================================================================
* taps.spice  Ring tap transition detectors with switched supply
*==============================================================================

*------------------------------------------------------------------------------
* Input inverter, the ring's tap load
*------------------------------------------------------------------------------
.subckt tap_input tap tap_n rail vss
XMinputN    tap_n   tap      vss     vss     sg13_lv_nmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ tap load fixed by ring design
XMinputP    tap_n   tap      rail    rail    sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ tap load fixed by ring design
.ends tap_input

*------------------------------------------------------------------------------
* One tap: rail inverter, level shifter, two registers, XOR
*------------------------------------------------------------------------------
.subckt taps_channel tap x rail vdd_sw vss clock rst_n hold

* rail-domain input
* The registers see the inverse of the tap. The XOR flags a change either way,
* so the polarity does not matter and the rail buffer is left out.
Xinput      tap     tap_n    rail    vss     tap_input

* level restore to vdd_sw
* A plain inverter with a stacked pull-up takes the rail-level signal. It has
* no latch to fight while the rail ramps, so it flips cleanly once the rail
* passes about 0.55 V. The stack is still slightly on with 0.85 V at its gate:
* 21 nA at typ and 1.7 uA at ff, 1.32 V, 105 C (DC runs of one stage).
XMpullN     shift_n tap_n    vss     vss     sg13_lv_nmos w=0.6u  l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ trip near 0.5 V against the weak stack
XMloadTop   shift_m tap_n    vdd_sw  vdd_sw  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, cuts crowbar with a rail-level gate
XMloadBot   shift_n tap_n    shift_m vdd_sw  sg13_lv_pmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stacked, cuts crowbar with a rail-level gate
XMrestoreN  data    shift_n  vss     vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load on shifter node
XMrestoreP  data    shift_n  vdd_sw  vdd_sw  sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ symmetric trip for full-swing input

* sample, hold and compare
Xsample     sample   clock data   rst_n vdd_sw vss sg13g2_dfrbpq_1
Xhold       previous clock sample rst_n vdd_sw vss sg13g2_dfrbpq_1
Xcompare    x        sample previous    vdd_sw vss sg13g2_xor2_1

* flag clamp
XMclamp     x       hold     vss     vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds an undriven flag only, low leakage

.ends taps_channel

*------------------------------------------------------------------------------
* Fifteen taps, switched supply, synchronous reset
*------------------------------------------------------------------------------
.subckt taps vdd vss en rail clk
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14
+ vdd_sw rst_n

* enable buffer on vdd
* No PMOS gate takes the en pin itself, because an en level a little below
* vdd would leave a PMOS switch half on.
XMenBarP    en_bar   en       vdd     vdd     sg13_lv_pmos w=0.15u l=1u    ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, long L for low leakage
XMenBarN    en_bar   en       vss     vss     sg13_lv_nmos w=0.15u l=1u    ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width, long L for low leakage
XMenBufP    en_buf   en_bar   vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ drives the header gate switches
XMenBufN    en_buf   en_bar   vss     vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the header gate switches

* rail-good sensor on vdd
* vdd_sw stays off until the rail passes about 0.52 to 0.73 V (DC runs at the
* corners), above the rings' release. Every tap then sits at a defined level
* when the level-restore stages get their supply, so no stage crosses its trip
* on the rail's slow ramp together with all the others.
XMrailP     rail_low vss     vdd     vdd     sg13_lv_pmos w=0.15u l=20u   ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, about 0.1 uA
XMrailN     rail_low rail    vss     vss     sg13_lv_nmos w=0.15u l=20u   ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long L puts the trip above the ring release
XMrailGoodP rail_good rail_low vdd   vdd     sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ logic only, minimum size
XMrailGoodN rail_good rail_low vss   vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only, minimum size

* header gate, low when en and rail_good
XMgateN1    gate_low rail_good vss   vss     sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak stack, slow header turn-on limits inrush
XMgateN2    gate_mid en_buf  gate_low vss    sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak stack, slow header turn-on limits inrush
XMgateN3    header_gate en_buf gate_mid vss  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak stack, slow header turn-on limits inrush
XMgateP     header_gate en_buf vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ad=0.680p as=0.680p pd=4.68u ps=4.68u $ cuts headers off within 1 ns
XMgateRail  header_gate rail_good vdd vdd    sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ keeps headers off while the rail is low

* stacked headers
* Fingers are kept 40 um wide because narrow fingers of sg13_lv_pmos leak about
* 7 times more at ff and 105 C for the same drive.
XMheadTop   head    header_gate vdd  vdd     sg13_lv_pmos w=240u  l=0.13u ng=6 ad=45.6p as=57.6p pd=242.28u ps=322.88u $ 47 mV for both at 1 mA, ss -40 C 1.08 V
XMheadBot   vdd_sw  header_gate head vdd     sg13_lv_pmos w=240u  l=0.13u ng=6 ad=45.6p as=57.6p pd=242.28u ps=322.88u $ second in stack cuts off-state leakage
XMdrain     vdd_sw  header_gate vss  vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, little crowbar while headers turn on

* header gate hold
* The weak stack alone let the header gate follow vdd_sw, which then drooped
* about 45 mV at each clock edge. Once vdd_sw is good the gate is tied hard to
* vss, through a series en switch so that power-down meets no fight.
XMholdEn    hold_mid en_buf  vss     vss     sg13_lv_nmos w=1u    l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ off at once when en falls
XMholdGood  header_gate power_good hold_mid vss sg13_lv_nmos w=1u l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ strong, header gate stays at vss
* A MOS gate capacitor here drove every transient into 'timestep too small'
* with the kit's PSP models, so the decoupling is a MIM capacitor.
XCdecouple  vdd_sw  vss                      cap_cmim     w=30u   l=30u                                 $ about 1.35 pF against clock-edge droop

* supply-good detector on vdd
XMsenseP    supply_low vdd_sw vdd    vdd     sg13_lv_pmos w=1u    l=0.13u ad=0.340p as=0.340p pd=2.68u ps=2.68u $ strong, raises trip point
XMsenseN    supply_low vdd_sw vss    vss     sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, short L leaks least here
XMgoodP1    good_mid header_gate vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ series pair, off in power-down
XMgoodP2    power_good supply_low good_mid vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ series pair, off in power-down
XMgoodN1    power_good header_gate vss     vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives two reset pins only
XMgoodN2    power_good supply_low vss vss    sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives two reset pins only

* flag clamp control on vdd
* The clamps follow rst_n rather than en, because the kit registers and XORs
* glitch to 0.4 V while vdd_sw ramps, before any reset can act.
XMholdP     hold    rst_n    vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u ad=0.170p as=0.170p pd=1.68u ps=1.68u $ drives 15 clamp gates
XMholdN     hold    rst_n    vss     vss     sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off in power-down, short L leaks least

* clock tree in vdd_sw
Xclock      clock_root clk        vdd_sw vss sg13g2_buf_2
Xclock0     clock0     clock_root vdd_sw vss sg13g2_buf_1
Xclock1     clock1     clock_root vdd_sw vss sg13g2_buf_1
Xclock2     clock2     clock_root vdd_sw vss sg13g2_buf_1
Xclock3     clock3     clock_root vdd_sw vss sg13g2_buf_1

* reset synchronizer
* power_good is low while en is low or vdd_sw is below about 0.7 of vdd, and it
* resets both stages asynchronously, so they power up cleared. Once it rises, the
* second stage releases rst_n on the second rising clock edge, so the release is
* synchronous to clk and can never come before vdd_sw is up. Every first sample
* after release compares against a cleared register, so the flags of the first
* clock after rst_n rises must be discarded downstream.
* The first stage takes D from power_good rather than vdd_sw, because with D
* tied to its own supply ngspice stopped with timestep too small on the ramp.
Xarm        armed      clock3 power_good power_good vdd_sw vss sg13g2_dfrbpq_1
Xrelease    released   clock3 armed  power_good vdd_sw vss sg13g2_dfrbpq_1
Xreset      rst_n      released       vdd_sw vss sg13g2_buf_4

* tap channels
Xtap0   tap0  x0  rail vdd_sw vss clock0 rst_n hold  taps_channel
Xtap1   tap1  x1  rail vdd_sw vss clock0 rst_n hold  taps_channel
Xtap2   tap2  x2  rail vdd_sw vss clock0 rst_n hold  taps_channel
Xtap3   tap3  x3  rail vdd_sw vss clock0 rst_n hold  taps_channel
Xtap4   tap4  x4  rail vdd_sw vss clock1 rst_n hold  taps_channel
Xtap5   tap5  x5  rail vdd_sw vss clock1 rst_n hold  taps_channel
Xtap6   tap6  x6  rail vdd_sw vss clock1 rst_n hold  taps_channel
Xtap7   tap7  x7  rail vdd_sw vss clock1 rst_n hold  taps_channel
Xtap8   tap8  x8  rail vdd_sw vss clock2 rst_n hold  taps_channel
Xtap9   tap9  x9  rail vdd_sw vss clock2 rst_n hold  taps_channel
Xtap10  tap10 x10 rail vdd_sw vss clock2 rst_n hold  taps_channel
Xtap11  tap11 x11 rail vdd_sw vss clock2 rst_n hold  taps_channel
Xtap12  tap12 x12 rail vdd_sw vss clock3 rst_n hold  taps_channel
Xtap13  tap13 x13 rail vdd_sw vss clock3 rst_n hold  taps_channel
Xtap14  tap14 x14 rail vdd_sw vss clock3 rst_n hold  taps_channel

.ends taps
