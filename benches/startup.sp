bias start-up from the all-zero state
*==============================================================================
* startup.sp  Bias start-up over supply ramps and an en pulse
*==============================================================================

.options method=gear reltol=1e-4

*------------------------------------------------------------------------------
* Supplies and enables
*------------------------------------------------------------------------------
* Each source carries its final value as DC, so the .op reference sees the
* running supply while the transient starts from zero.
Vdd_slow   vdd_slow   0  dc {vdd} pwl(0 0 100u {vdd})
Ven_slow   en_slow    0  dc {vdd} pwl(0 0 100u {vdd})
Vdd_fast   vdd_fast   0  dc {vdd} pwl(0 0 10n {vdd})
Ven_fast   en_fast    0  dc {vdd} pwl(0 0 10n {vdd})
Vdd_pulse  vdd_pulse  0  dc {vdd} pwl(0 0 10n {vdd})
Ven_pulse  en_pulse   0  dc {vdd} pwl(0 0 1u 0 1.001u {vdd} 50u {vdd} 50.001u 0 60u 0 60.001u {vdd})

*------------------------------------------------------------------------------
* Bias cells with consumer-like diode loads
*------------------------------------------------------------------------------
Xslow   vdd_slow  0 en_slow  out_slow  a_slow  b_slow  bias
Xfast   vdd_fast  0 en_fast  out_fast  a_fast  b_fast  bias
Xpulse  vdd_pulse 0 en_pulse out_pulse a_pulse b_pulse bias

Vm_slow  out_slow  load_slow  0
Vm_fast  out_fast  load_fast  0
Vm_pulse out_pulse load_pulse 0
XDslow   load_slow  load_slow  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regulator-like diode
XDfast   load_fast  load_fast  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regulator-like diode
XDpulse  load_pulse load_pulse 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ regulator-like diode
XAslow   a_slow  a_slow  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode
XAfast   a_fast  a_fast  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode
XApulse  a_pulse a_pulse 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode
XBslow   b_slow  b_slow  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode
XBfast   b_fast  b_fast  0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode
XBpulse  b_pulse b_pulse 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ v2i-like diode

*------------------------------------------------------------------------------
* Running point
*------------------------------------------------------------------------------
.nodeset v(xslow.pgate)={vdd-0.5}  v(xslow.ncas)=0.6  v(xslow.ngate)=0.2  v(xslow.sense)=0
.nodeset v(xfast.pgate)={vdd-0.5}  v(xfast.ncas)=0.6  v(xfast.ngate)=0.2  v(xfast.sense)=0
.nodeset v(xpulse.pgate)={vdd-0.5} v(xpulse.ncas)=0.6 v(xpulse.ngate)=0.2 v(xpulse.sense)=0

.save i(Vm_slow) i(Vm_fast) i(Vm_pulse)
+ @n.xslow.xmkick.nsg13_lv_nmos[ids] @n.xfast.xmkick.nsg13_lv_nmos[ids] @n.xpulse.xmkick.nsg13_lv_nmos[ids]

.control
op
let op_slow  = i(Vm_slow)
let op_fast  = i(Vm_fast)
let op_pulse = i(Vm_pulse)

tran 5n 102u

* Each case is judged 0.2 us after its supply and en are up, the bias share
* of the wake-up budget, and again at the end of the record.
meas tran wake_slow  avg i(Vm_slow)  from=100.19u to=100.2u
meas tran end_slow   avg i(Vm_slow)  from=101u    to=102u
meas tran kick_slow  avg @n.xslow.xmkick.nsg13_lv_nmos[ids] from=101u to=102u
let current_ratio = wake_slow / op1.op_slow
print current_ratio
let current_ratio = end_slow / op1.op_slow
let branch_pct    = 100 * abs(kick_slow) / end_slow
print current_ratio branch_pct

meas tran wake_fast  avg i(Vm_fast)  from=0.2u    to=0.21u
meas tran end_fast   avg i(Vm_fast)  from=101u    to=102u
meas tran kick_fast  avg @n.xfast.xmkick.nsg13_lv_nmos[ids] from=101u to=102u
let current_ratio = wake_fast / op1.op_fast
print current_ratio
let current_ratio = end_fast / op1.op_fast
let branch_pct    = 100 * abs(kick_fast) / end_fast
print current_ratio branch_pct

meas tran wake_pulse avg i(Vm_pulse) from=60.2u   to=60.21u
meas tran end_pulse  avg i(Vm_pulse) from=101u    to=102u
meas tran kick_pulse avg @n.xpulse.xmkick.nsg13_lv_nmos[ids] from=101u to=102u
let current_ratio = wake_pulse / op1.op_pulse
print current_ratio
let current_ratio = end_pulse / op1.op_pulse
let branch_pct    = 100 * abs(kick_pulse) / end_pulse
print current_ratio branch_pct
rusage everything
.endc
.end
