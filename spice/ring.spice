*==============================================================================
* ring.spice  Fifteen-stage current-starved ring oscillator
*==============================================================================

.subckt ring vdd rail vss en itune tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14

*------------------------------------------------------------------------------
* Starving bias
*------------------------------------------------------------------------------

* The starving devices are short, and the kit's current at short L does not
* follow a long device over corners: a 144 um2 diode gave falling currents of
* 0.33 of I0 at slow_cold and 0.73 at fast_hot. The diode, its copy and the
* PMOS diode are therefore rows in series of the starving devices' own units.

xdiode1  itune   itune  diode1  vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ composite of 36 starving units, 162 um2 for matching
xdiode2  diode1  itune  diode2  vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 2 of six
xdiode3  diode2  itune  diode3  vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 3 of six
xdiode4  diode3  itune  diode4  vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 4 of six
xdiode5  diode4  itune  diode5  vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 5 of six
xdiode6  diode5  itune  vss     vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 6 of six
xbias_n1 bias_p  itune  copy1   vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ 1:1 copy of I0, the same composite as the diode
xbias_n2 copy1   itune  copy2   vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 2 of six
xbias_n3 copy2   itune  copy3   vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 3 of six
xbias_n4 copy3   itune  copy4   vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 4 of six
xbias_n5 copy4   itune  copy5   vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 5 of six
xbias_n6 copy5   itune  vss     vss  sg13_lv_nmos w=1.5u l=3u m=6 ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u  $ row 6 of six
xbias_p1 bias_p  bias_p upper1  rail sg13_lv_pmos w=8u   l=1u m=4 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ composite of 16 PMOS starving units, 128 um2
xbias_p2 upper1  bias_p upper2  rail sg13_lv_pmos w=8u   l=1u m=4 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ row 2 of four
xbias_p3 upper2  bias_p upper3  rail sg13_lv_pmos w=8u   l=1u m=4 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ row 3 of four
xbias_p4 upper3  bias_p rail    rail sg13_lv_pmos w=8u   l=1u m=4 ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ row 4 of four

*------------------------------------------------------------------------------
* Stages
*------------------------------------------------------------------------------

* Stage k drives tap k from tap k-1, and tap0 closes the loop from tap14. The
* starving devices sit at the rails so that the inverter pair switches the
* load between two mirrored currents.

* stage 0
xstarve_p0 top0    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p0 tap0    tap14  top0     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n0 tap0    tap14  bottom0  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n0 bottom0 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp0    tap0    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p0  tap0    rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload0     tap0    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 1
xstarve_p1 top1    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p1 tap1    tap0   top1     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n1 tap1    tap0   bottom1  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n1 bottom1 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy1    tap1    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset1   tap1    run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload1     tap1    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 2
xstarve_p2 top2    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p2 tap2    tap1   top2     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n2 tap2    tap1   bottom2  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n2 bottom2 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp2    tap2    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p2  tap2    rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload2     tap2    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 3
xstarve_p3 top3    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p3 tap3    tap2   top3     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n3 tap3    tap2   bottom3  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n3 bottom3 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy3    tap3    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset3   tap3    run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload3     tap3    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 4
xstarve_p4 top4    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p4 tap4    tap3   top4     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n4 tap4    tap3   bottom4  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n4 bottom4 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp4    tap4    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p4  tap4    rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload4     tap4    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 5
xstarve_p5 top5    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p5 tap5    tap4   top5     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n5 tap5    tap4   bottom5  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n5 bottom5 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy5    tap5    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset5   tap5    run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload5     tap5    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 6
xstarve_p6 top6    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p6 tap6    tap5   top6     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n6 tap6    tap5   bottom6  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n6 bottom6 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp6    tap6    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p6  tap6    rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload6     tap6    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 7
xstarve_p7 top7    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p7 tap7    tap6   top7     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n7 tap7    tap6   bottom7  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n7 bottom7 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy7    tap7    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset7   tap7    run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload7     tap7    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 8
xstarve_p8 top8    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p8 tap8    tap7   top8     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n8 tap8    tap7   bottom8  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n8 bottom8 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp8    tap8    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p8  tap8    rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload8     tap8    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 9
xstarve_p9 top9    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p9 tap9    tap8   top9     rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n9 tap9    tap8   bottom9  vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n9 bottom9 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy9    tap9    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset9   tap9    run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload9     tap9    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 10
xstarve_p10 top10    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p10 tap10    tap9   top10    rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n10 tap10    tap9   bottom10 vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n10 bottom10 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp10    tap10    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p10 tap10   rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload10     tap10    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 11
xstarve_p11 top11    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p11 tap11    tap10  top11    rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n11 tap11    tap10  bottom11 vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n11 bottom11 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy11    tap11    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset11  tap11   run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload11     tap11    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 12
xstarve_p12 top12    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p12 tap12    tap11  top12    rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n12 tap12    tap11  bottom12 vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n12 bottom12 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp12    tap12    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p12 tap12   rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload12     tap12    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 13
xstarve_p13 top13    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p13 tap13    tap12  top13    rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n13 tap13    tap12  bottom13 vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n13 bottom13 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xdummy13    tap13    vss    vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the clamp for equal load
xpreset13  tap13   run    rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap at the rail until release
xload13     tap13    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

* stage 14
xstarve_p14 top14    bias_p rail     rail    sg13_lv_pmos w=8u   l=1u    ad=2.72p  as=2.72p  pd=16.68u ps=16.68u $ sets the rising current, W/L 8 for rail headroom
xinvert_p14 tap14    tap13  top14    rail    sg13_lv_pmos w=4u   l=0.5u  ad=1.36p  as=1.36p  pd=8.68u ps=8.68u  $ W/L 8 for a small switching overdrive
xinvert_n14 tap14    tap13  bottom14 vss     sg13_lv_nmos w=2u   l=0.5u  ad=0.68p  as=0.68p  pd=4.68u ps=4.68u  $ W/L 4, 1 um2 for threshold matching
xstarve_n14 bottom14 itune  vss      vss     sg13_lv_nmos w=1.5u l=3u    ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ sets the falling current, W/L 0.5 as the diode
xclamp14    tap14    clamp  vss      vss     sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ holds the tap low until release
xdummy_p14 tap14   rail   rail     rail    sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ off copy of the preset for equal load
xload14     tap14    vss    cap_cmim w=8.4u  l=8.4u                                                             $ sets f0 near 1.9 MHz at I0 = 4.5 uA with the preset load

*------------------------------------------------------------------------------
* Release of the single edge
*------------------------------------------------------------------------------

* The even taps are clamped low and the odd taps held at the rail from
* power-down until the rail passes about 0.5 V. Only tap0 then disagrees with
* its input, so exactly one edge is launched. The odd taps are preset rather
* than left to their starved stages, because those rose together whenever the
* tuning current arrived, and every tap channel then flipped at once. The rail
* sensor draws about 0.3 uA from vdd while the ring runs.

xenable_p  en_b     en       vdd     vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xenable_n  en_b     en       vss     vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size
xsense_p   rail_low vss      vdd     vdd sg13_lv_pmos w=0.15u l=20u   ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak pull-up, limits the sensor current
xsense_n   rail_low rail     vss     vss sg13_lv_nmos w=0.15u l=10u   ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ long L puts the trip near 0.5 V
xrun_p1    run_mid  rail_low vdd     vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xrun_p2    run      en_b     run_mid vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xrun_n1    run      rail_low vss     vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size
xrun_n2    run      en_b     vss     vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size
xclamp_p   clamp    run      vdd     vdd sg13_lv_pmos w=0.5u  l=0.13u ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ logic only, minimum size
xclamp_n   clamp    run      vss     vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ logic only, minimum size
xoff_itune itune    en_b     vss     vss sg13_lv_nmos w=0.3u  l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ switch only, minimum size

.ends ring
