*==============================================================================
* v2i.spice  Degenerated NMOS pair with split tails
*==============================================================================

.subckt v2i vdd vss en inp inn ibias iplus iminus

*------------------------------------------------------------------------------
* Enable inverter
*------------------------------------------------------------------------------

xenable_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xenable_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size
xbuffer_p en_buf en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ logic only, minimum size
xbuffer_n en_buf en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size

*------------------------------------------------------------------------------
* Tail gate driver
*------------------------------------------------------------------------------

* The tails are sized for matching and carry about 3 pF of gate, so their gate
* is a 6 uA diode fed through a PMOS mirror from a x3 copy of the 0.5 uA bias
* input. The copy is cascoded from a stacked diode, so that its drain does not
* follow vdd. Errors in this chain scale both drains of the stage alike, and
* the rings' difference drops them.

xref_top    ibias     ibias     ref_mid   vss sg13_lv_nmos w=4u    l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ stacked diode sets the cascode gate
xref_diode  ref_mid   ref_mid   vss       vss sg13_lv_nmos w=4u    l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ weak inversion, 0.5 uA bias input
xref_copy1  ref_fold  ref_mid   vss       vss sg13_lv_nmos w=4u    l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ unit 1 of three, 1.5 uA in all
xref_copy2  ref_fold  ref_mid   vss       vss sg13_lv_nmos w=4u    l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ unit 2 of three, 1.5 uA in all
xref_copy3  ref_fold  ref_mid   vss       vss sg13_lv_nmos w=4u    l=1u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ unit 3 of three, 1.5 uA in all
xref_cas    ref_drain ibias     ref_fold  vss sg13_lv_nmos w=8u    l=1u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ holds the copy's drain at the diode's
xref_p      ref_drain ref_drain vdd       vdd sg13_lv_pmos w=1u    l=2u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ small gate for a fast wake
xdrive      tail_gate ref_drain vdd       vdd sg13_lv_pmos w=6u    l=2u   ad=2.04p  as=2.04p  pd=12.68u ps=12.68u  $ 6 uA charges the tail gates
xtail_diode tail_gate tail_gate vss       vss sg13_lv_nmos w=20.4u l=8.5u ad=6.936p as=6.936p pd=41.48u ps=41.48u  $ 6 uA at the tails' density

*------------------------------------------------------------------------------
* Split tails and level-shift sinks
*------------------------------------------------------------------------------

xtail_p  source_p tail_gate vss vss sg13_lv_nmos w=17u  l=8.5u ad=5.78p as=5.78p pd=34.68u ps=34.68u $ 5 uA, 145 um2 for the offset budget
xtail_n  source_n tail_gate vss vss sg13_lv_nmos w=17u  l=8.5u ad=5.78p as=5.78p pd=34.68u ps=34.68u $ 5 uA, 145 um2 for the offset budget
xsink_p  gate_p   tail_gate vss vss sg13_lv_nmos w=8.4u l=14u ad=2.856p as=2.856p pd=17.88u ps=17.88u $ 1.5 uA slews the mirror gate down
xsink_n  gate_n   tail_gate vss vss sg13_lv_nmos w=8.4u l=14u ad=2.856p as=2.856p pd=17.88u ps=17.88u $ 1.5 uA slews the mirror gate down

*------------------------------------------------------------------------------
* Input pair and degeneration
*------------------------------------------------------------------------------

xpair_p       drain_p  inp      source_p vss sg13_lv_nmos w=8u  l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ W/L 1 leaves drain headroom at fast_hot_low
xpair_n       drain_n  inn      source_n vss sg13_lv_nmos w=8u  l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ W/L 1 leaves drain headroom at fast_hot_low
xdegeneration source_p source_n vss          rppd         w=1u  l=22u b=10                               $ sets m = 0.23 at typ and 0.30 at slow_cold

*------------------------------------------------------------------------------
* Drain mirrors
*------------------------------------------------------------------------------

* No mirror input is a plain diode. Each level shifter holds its drain about
* 0.3 V above the mirror gate, because a diode would put the pair in triode at
* slow_cold with the high input near 0.93 V. Each mirror gives 0.3 of its
* drain current to one ring. Input and output are separate units of one
* device, because the kit's PMOS current does not scale with width alone.

xshift_p      drain_p      drain_p gate_p       vss sg13_lv_nmos w=13.5u l=3u   ad=4.59p  as=4.59p  pd=27.68u ps=27.68u  $ W/L 4.5 lifts the drain clear of the pair's triode edge at fast_hot_low
xmirror_in_p1   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 1 of ten, 300 um2 in all for the offset budget
xmirror_in_p2   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 2 of ten, 300 um2 in all for the offset budget
xmirror_in_p3   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 3 of ten, 300 um2 in all for the offset budget
xmirror_in_p4   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 4 of ten, 300 um2 in all for the offset budget
xmirror_in_p5   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 5 of ten, 300 um2 in all for the offset budget
xmirror_in_p6   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 6 of ten, 300 um2 in all for the offset budget
xmirror_in_p7   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 7 of ten, 300 um2 in all for the offset budget
xmirror_in_p8   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 8 of ten, 300 um2 in all for the offset budget
xmirror_in_p9   mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 9 of ten, 300 um2 in all for the offset budget
xmirror_in_p10  mirror_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 10 of ten, 300 um2 in all for the offset budget
xswitch_in_p  drain_p      en_b    mirror_p     vdd sg13_lv_pmos w=8u   l=0.5u  ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ wide for a small drop, long L for low leakage at fast_hot
xmirror_out_p1  output_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 1 of three, 0.3 of the input
xmirror_out_p2  output_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 2 of three, 0.3 of the input
xmirror_out_p3  output_p     gate_p  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 3 of three, 0.3 of the input
xswitch_out_p iplus        en_b    output_p     vdd sg13_lv_pmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ switch only, long L for low leakage at fast_hot

xshift_n      drain_n      drain_n gate_n       vss sg13_lv_nmos w=13.5u l=3u   ad=4.59p  as=4.59p  pd=27.68u ps=27.68u  $ W/L 4.5 lifts the drain clear of the pair's triode edge at fast_hot_low
xmirror_in_n1   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 1 of ten, 300 um2 in all for the offset budget
xmirror_in_n2   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 2 of ten, 300 um2 in all for the offset budget
xmirror_in_n3   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 3 of ten, 300 um2 in all for the offset budget
xmirror_in_n4   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 4 of ten, 300 um2 in all for the offset budget
xmirror_in_n5   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 5 of ten, 300 um2 in all for the offset budget
xmirror_in_n6   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 6 of ten, 300 um2 in all for the offset budget
xmirror_in_n7   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 7 of ten, 300 um2 in all for the offset budget
xmirror_in_n8   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 8 of ten, 300 um2 in all for the offset budget
xmirror_in_n9   mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 9 of ten, 300 um2 in all for the offset budget
xmirror_in_n10  mirror_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 10 of ten, 300 um2 in all for the offset budget
xswitch_in_n  drain_n      en_b    mirror_n     vdd sg13_lv_pmos w=8u   l=0.5u  ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ wide for a small drop, long L for low leakage at fast_hot
xmirror_out_n1  output_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 1 of three, 0.3 of the input
xmirror_out_n2  output_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 2 of three, 0.3 of the input
xmirror_out_n3  output_n     gate_n  vdd  vdd  sg13_lv_pmos w=5u   l=6u    ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ unit 3 of three, 0.3 of the input
xswitch_out_n iminus       en_b    output_n     vdd sg13_lv_pmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ switch only, long L for low leakage at fast_hot

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

* The mirror gates are held low, not high. At wake-up the level shifters then
* lift them quickly, where the sinks alone would take longer to pull them
* down. The series switches block the mirrors while en is low. The pair's
* drains and sources go low as well, because a pair source held high conducts
* backwards into a level shifter.

xoff_bias     ibias     en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_mid      ref_mid   en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_tail     tail_gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_drive    ref_drain en_buf vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, turns the 6 uA driver fully off
xoff_gate_p   gate_p    en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_gate_n   gate_n    en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_drain_p  drain_p   en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_drain_n  drain_n   en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_source_p source_p  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_source_n source_n  en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size

.ends v2i
