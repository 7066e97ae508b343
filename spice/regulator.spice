*==============================================================================
* regulator.spice  Ring-rail regulator, OTA and PMOS pass device
*==============================================================================

.subckt regulator vdd vss en vref ibias rail fb

*------------------------------------------------------------------------------
* Enable inverse and buffer
*------------------------------------------------------------------------------
* The PMOS power-down switches take en only through this buffer on vdd, because
* an en driven from a lower supply leaves them partly on.
XMenp   enb         en          vdd   vdd  sg13_lv_pmos w=0.15u l=1u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u   $ minimum width, long L for low leakage
XMenn   enb         en          vss   vss  sg13_lv_nmos w=0.15u l=1u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u   $ minimum width, long L for low leakage
XMbufp  en_buffered enb         vdd   vdd  sg13_lv_pmos w=0.15u l=1u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u   $ minimum width, long L for low leakage
XMbufn  en_buffered enb         vss   vss  sg13_lv_nmos w=0.15u l=1u   ad=0.051p as=0.051p pd=0.98u  ps=0.98u   $ minimum width, long L for low leakage

*------------------------------------------------------------------------------
* OTA
*------------------------------------------------------------------------------
* fb drives the diode side of the mirror, so a rising rail lifts drive and
* throttles the pass device.
XMdiode ibias       ibias       vss   vss  sg13_lv_nmos w=1u    l=2u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ long L for mirror matching
XMtail  tail        ibias       vss   vss  sg13_lv_nmos w=4u    l=2u   ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ four units give a 2 uA tail
XMinf   mirror      fb          tail  vss  sg13_lv_nmos w=1u    l=2u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ low W/L lowers gm for the compensation
XMinr   drive       vref        tail  vss  sg13_lv_nmos w=1u    l=2u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ low W/L lowers gm for the compensation
XMld    mirror      mirror      vdd   vdd  sg13_lv_pmos w=2u    l=1u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ moderate inversion keeps the mirror pole high
XMlo    drive       mirror      vdd   vdd  sg13_lv_pmos w=2u    l=1u   ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ moderate inversion keeps the mirror pole high

*------------------------------------------------------------------------------
* Pass device and compensation
*------------------------------------------------------------------------------
XMpass  rail        drive       vdd   vdd  sg13_lv_pmos w=20u   l=0.3u ad=6.8p   as=6.8p   pd=40.68u ps=40.68u  $ wide for 23 uA with 0.23 V across it at slow_cold
XRz     drive       zero        vss        rppd         w=1u    l=200u                                           $ about 50 kOhm, keeps the zero in the left half plane at the held rings' light load
XCc     zero        rail                   cap_cmim     w=20u   l=20u                                            $ Miller capacitor, about 0.6 pF
XCrail  rail        vss                    cap_cmim     w=57.5u l=57.5u                                          $ rail capacitor, about 5 pF against the rings' edge ripple

*------------------------------------------------------------------------------
* Power-down
*------------------------------------------------------------------------------
XMoffd  drive       en_buffered vdd   vdd  sg13_lv_pmos w=0.5u  l=0.5u ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u   $ small switch, long L for low leakage
XMoffm  mirror      en_buffered vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ small switch, long L for low leakage
XMoffb  ibias       enb         vss   vss  sg13_lv_nmos w=0.3u  l=0.5u ad=0.102p as=0.102p pd=1.28u  ps=1.28u   $ small switch, long L for low leakage
XMoffr  rail        enb         vss   vss  sg13_lv_nmos w=1u    l=0.5u ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ discharges 3 pF within a few hundred ns

.ends regulator
