*==============================================================================
* bias.spice  Weak-inversion beta multiplier with start-up
*==============================================================================

.subckt bias vdd vss en ireg iv2ia iv2ib

*------------------------------------------------------------------------------
* Enable inverse and buffer
*------------------------------------------------------------------------------
XMenp  enb         en          vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum width, long L for low leakage
XMenn  enb         en          vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum width, long L for low leakage
XMbufp en_buffered enb         vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum width, long L for low leakage
XMbufn en_buffered enb         vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum width, long L for low leakage

*------------------------------------------------------------------------------
* Core
*------------------------------------------------------------------------------
* The cascode pins the drain of XM2, whose subthreshold current otherwise rises
* about 1% per 100 mV of supply. XMc1 is narrow and long so that the cascode
* gate sits high enough to keep XM2 saturated at fast_hot, where vgs of XM2
* goes negative.
XM1    ngate ngate vss   vss  sg13_lv_nmos w=5u   l=1u  ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ W/L 5 keeps the 1 uA core near weak inversion
XMc1   ncas  ncas  ngate vss  sg13_lv_nmos w=0.3u l=3u  ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ W/L 0.1 lifts the cascode gate, small area for fast start
XM2    xcas  ngate nres  vss  sg13_lv_nmos w=40u  l=1u  ad=13.6p  as=13.6p  pd=80.68u ps=80.68u  $ eight units of XM1 set K = 8
XMc2   ycas  ncas  xcas  vss  sg13_lv_nmos w=2u   l=0.5u ad=0.68p as=0.68p  pd=4.68u  ps=4.68u   $ W/L 4 keeps its vgs small
XMcut  pgate en    ycas  vss  sg13_lv_nmos w=1u   l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ low drop in series, stacks the leakage of XMc2 and XM2 in power-down
XRb    nres  vss   vss        rppd         w=1u   l=470u                                          $ 470 squares give 0.5 uA outputs at typ, same rppd width as Rs
XM3    ncas  pgate vdd   vdd  sg13_lv_pmos w=2u   l=2u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ 1 uA core, short enough for a fast start
XM4    pgate pgate vdd   vdd  sg13_lv_pmos w=2u   l=2u  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ 1 uA core, short enough for a fast start

*------------------------------------------------------------------------------
* Outputs
*------------------------------------------------------------------------------
XMo1   ireg  pgate vdd   vdd  sg13_lv_pmos w=1u   l=2u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ half of XM4, same L for matching
XMo2   iv2ia pgate vdd   vdd  sg13_lv_pmos w=1u   l=2u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ half of XM4, same L for matching
XMo3   iv2ib pgate vdd   vdd  sg13_lv_pmos w=1u   l=2u  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ half of XM4, same L for matching

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* sense is held at vdd in power-down, and XCramp lifts it with vdd when supply
* and en rise together, so XMkick conducts as soon as en is up in either case.
* The kick drains pgate into ngate, not ncas, so that pgate can fall below the
* cascode level and the loop starts at full drive. Once the loop runs, sense
* sits at vss, below ngate, and the branch is off.
XMpu   sense ncas  vdd   vdd  sg13_lv_pmos w=0.15u l=20u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ very weak pull-up limits the residual current
XMsense sense ngate sfoot vss sg13_lv_nmos w=5u   l=1u  ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ copy of XM1 sinks far more than XMpu
XMsfoot sfoot en   vss   vss  sg13_lv_nmos w=1u   l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ low drop in series, stacks the leakage in power-down
XMkick pgate sense kick  vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about 10 uA peak kick at slow_cold
XMkoff kick  en    ngate vss  sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ low drop in series, opens the kick path in power-down
XCramp sense vdd               cap_cmim     w=5u   l=5u                                          $ about 40 fF, passes nine tenths of a fast ramp to sense

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
* The PMOS switches take en through the buffer on vdd, because an en driven
* from a lower supply leaves them partly on.
XMoffp pgate       en_buffered vdd vdd sg13_lv_pmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small switch, long L for low leakage
XMoffc ncas        enb         vss vss sg13_lv_nmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small switch, long L for low leakage
XMoffg ngate       enb         vss vss sg13_lv_nmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small switch, long L for low leakage
XMoffs sense       en_buffered vdd vdd sg13_lv_pmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ small switch, long L for low leakage

.ends bias
