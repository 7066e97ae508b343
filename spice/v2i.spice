*==============================================================================
* v2i.spice  Degenerated NMOS pair with split tails
*==============================================================================

.subckt v2i vdd vss en inp inn ibias itune

*------------------------------------------------------------------------------
* Enable inverter
*------------------------------------------------------------------------------

xenable_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xenable_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size

*------------------------------------------------------------------------------
* Bias diode and split tails
*------------------------------------------------------------------------------

xdiode      ibias       ibias vss vss sg13_lv_nmos w=1.5u l=18u  ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ tail density at 0.5 uA, area traded against wake-up
xtail_p     source_p    ibias vss vss sg13_lv_nmos w=4.0u l=4.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10.7x diode, 5.3 uA leaves room for the shift sink in I0
xtail_n     source_n    ibias vss vss sg13_lv_nmos w=4.0u l=4.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 10.7x diode, 5.3 uA leaves room for the shift sink in I0
xshift_sink mirror_gate ibias vss vss sg13_lv_nmos w=0.9u l=8u   ad=0.306p as=0.306p pd=2.48u ps=2.48u  $ 0.68 uA slews the mirror gate down, small area for wake-up

*------------------------------------------------------------------------------
* Input pair and degeneration
*------------------------------------------------------------------------------

xpair_p       drain_p  inp      source_p vss sg13_lv_nmos w=20u l=2u    ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ weak inversion keeps the sources high for the tails
xpair_n       drain_n  inn      source_n vss sg13_lv_nmos w=20u l=2u    ad=6.8p as=6.8p pd=40.68u ps=40.68u  $ weak inversion keeps the sources high for the tails
xdegeneration source_p source_n vss          rppd         w=1u  l=30.5u b=8                                  $ sets m = 1/3, same rppd width as the bias resistor

*------------------------------------------------------------------------------
* Output mirror and sense resistor
*------------------------------------------------------------------------------

* The mirror input is no plain diode. The level shifter holds drain_p about
* 0.3 V above the mirror gate, because a diode would put the pair in triode at
* slow_cold with the high input near 0.93 V.

xmirror_in  mirror_drain mirror_gate vdd          vdd sg13_lv_pmos w=5.1u  l=5u    ad=1.734p as=1.734p pd=10.88u ps=10.88u  $ 3x output, short L for a small gate load
xswitch_in  drain_p      en_b        mirror_drain vdd sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ switch only, wide for a small drop
xshift      drain_p      drain_p     mirror_gate  vss sg13_lv_nmos w=0.5u  l=4u    ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ narrow and long for a 0.3 V shift
xmirror_out output_drain mirror_gate vdd          vdd sg13_lv_pmos w=1.7u  l=5u    ad=0.578p as=0.578p pd=4.08u  ps=4.08u   $ I0 near 2 uA, same L as the input
xswitch_out isense       en_b        output_drain vdd sg13_lv_pmos w=2u    l=0.13u ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ switch only, wide for a small drop
xsense      isense       itune       vss              rppd         w=1u    l=38.5u                                          $ 10 kOhm current sense
xload_n     drain_n      en_b        vdd          vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ switch only, ties the unused drain to vdd

*------------------------------------------------------------------------------
* Power-down clamps
*------------------------------------------------------------------------------

* The mirror gate is held low, not high. At wake-up the level shifter then
* lifts the mirror gate quickly, where the shift sink alone would take longer
* to pull it down. The series switches block the mirror while en is low. The
* pair's drains and sources go low as well, because a pair source held high
* conducts backwards into the level shifter.

xoff_bias     ibias       en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_gate     mirror_gate en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_drain_p  drain_p     en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_source_p source_p    en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size
xoff_source_n source_n    en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size

.ends v2i
