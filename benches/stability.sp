regulator loop stability at the rings' own rail load
*==============================================================================
* stability.sp  Regulator loop gain opened at fb
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* A first transient runs the rings at +FS and -FS and measures the rail
* current. The rings are then stopped, a kit rppd carries each measured current
* in turn, and an AC run injects in series with fb. The sources' DC values
* set the AC operating point with everything enabled.
.param iload   = 5u
.param rings   = 1
.param sheet   = 260

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vref  vref  0 {vref}
ven   en    0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
vring ring_en 0 dc {vdd*rings} pwl(0 0 100n 0 101n {vdd*rings})

* input through the divider's 50 kOhm
vp   sp   0 dc {vcm+0.1} pwl(0 {vcm+0.1} 2200n {vcm+0.1} 2201n {vcm-0.1})
vn   sn   0 dc {vcm-0.1} pwl(0 {vcm-0.1} 2200n {vcm-0.1} 2201n {vcm+0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

*------------------------------------------------------------------------------
* Analog path with the regulator loop brought out
*------------------------------------------------------------------------------
xdut  vdd 0 en ring_en vref vinp vinn rail_out rail fb analog_path
vrail rail_out rail 0
* While the rings run, the load's far end sits at vref and carries almost
* nothing; with the rings stopped it returns to ground.
xload rail load_end 0 rppd w=1u l={vref/(iload*sheet)*1e-6}
vload load_end 0 {vref*rings}

*------------------------------------------------------------------------------
* Loop break
*------------------------------------------------------------------------------
* fb is a gate, so a series source breaks the loop without loading it and
* keeps the operating point.
vinj  fb rail_out dc 0 ac 1

* The beta multiplier has a zero-current operating point too, so the AC
* operating point is started at the running one.
.nodeset v(xdut.xbias.pgate)={vdd-0.5} v(xdut.xbias.ncas)=0.6 v(xdut.xbias.ngate)=0.2
.nodeset v(rail)=0.85 v(rail_out)=0.85

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vrail) v(rail) v(en) v(vdd)
tran 0.5n 3200n 0 1n
wrdata stability.txt v(rail) v(en) v(vdd)
meas tran load_plus  avg i(vrail) from=1200n to=2200n
meas tran load_minus avg i(vrail) from=2400n to=3200n
let plus_ua = 1e6 * load_plus
let minus_ua = 1e6 * load_minus
echo "rail load at +FS and -FS in uA: $&plus_ua $&minus_ua"
set load_plus = $&load_plus
set load_minus = $&load_minus

* lightest and heaviest load
alterparam iload = $load_plus
alterparam rings = 0
reset
ac dec 40 100 1g
let loop = -v(rail_out) / v(fb)
let magnitude = db(loop)
let angle = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=1
meas ac lag find angle at=unity
let margin = 180 + lag
echo "phase_margin_deg = $&margin"

alterparam iload = $load_minus
reset
ac dec 40 100 1g
let loop = -v(rail_out) / v(fb)
let magnitude = db(loop)
let angle = 180 / pi * cph(loop)
meas ac unity when magnitude=0 fall=1
meas ac lag find angle at=unity
let margin = 180 + lag
echo "phase_margin_deg = $&margin"
.endc

.end
