regulator loop stability at the rings' own rail loads
*==============================================================================
* stability.sp  Regulator loop gain opened at fb
*==============================================================================

.include spice/core.spice
.include benches/analog_path.inc

* changed by alterparam for the AC runs
.param running = 0
.param rings   = 1
.param length  = 200

*------------------------------------------------------------------------------
* Supplies and controls
*------------------------------------------------------------------------------
* With running = 1 each enable is flat at its level, in the PWL as well as at
* DC, because the fallback transient operating point of the AC run evaluates
* PWL sources at time zero.
vdd   vdd     0 {vdd}
vref  vref    0 {vref}
ven   en      0 dc {vdd} pwl(0 {vdd*running} 100n {vdd*running} 101n {vdd})
vring ring_en 0 dc {vdd*rings} pwl(0 {vdd*rings*running} 100n {vdd*rings*running} 101n {vdd*rings})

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

* While the rings run, the load's far end follows the rail, so that it carries
* nothing during wake-up either. With the rings stopped it returns to ground.
xload rail load_end 0 rppd w=1u l={length*1e-6}
vload load_end load_return 0
eload load_return 0 rail 0 {rings}

* Sheet reference for the load, same width and voltage, so that each corner's
* load is sized from its own rppd.
vsheet sheet_top 0 {vref}
xsheet sheet_top 0 0 rppd w=1u l=1000u

*------------------------------------------------------------------------------
* Loop break
*------------------------------------------------------------------------------
* fb is a gate, so a series source breaks the loop without loading it and
* keeps the operating point.
vinj  fb rail_out dc 0 ac 1

* At slow_cold, with the rings stopped, gmin and source stepping of the AC
* operating point failed and ngspice fell back to its transient operating
* point. 1e12 ohm from every node to ground (1 pA at 1 V) lets dynamic gmin
* stepping converge at every corner. The rail, the load current and the
* phase margins then moved by less than 1 uV, 0.1 nA and 0.001 deg.
.options method=gear reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

*------------------------------------------------------------------------------
* Rail loads
*------------------------------------------------------------------------------
save i(vrail) i(vsheet) v(rail) v(en) v(vdd) v(vref)
tran 0.5n 3200n 0 1n
wrdata stability.txt v(rail) v(en) v(vdd)
meas tran load_plus  avg i(vrail) from=1200n to=2200n
meas tran load_minus avg i(vrail) from=2400n to=3200n

* The rings are held until the rail passes about 0.5 V, so their held current
* is taken while the rail rises through 20 to 40% of vref. ring_en low cannot
* stand for them, because it also stops the tuning currents and leaves the
* rail unloaded above vref.
let reference = v(vref)[0]
let held_low  = 0.2 * reference
let held_high = 0.4 * reference
meas tran held_from when v(rail)=$&held_low  rise=1
meas tran held_to   when v(rail)=$&held_high rise=1
meas tran load_held avg i(vrail) from=$&held_from to=$&held_to
meas tran sheet_current find i(vsheet) at=3200n
let ohms_per_um = -reference / sheet_current / 1000
echo "load rppd: $&ohms_per_um ohm per um of length at w = 1 um"
set currents  = ( $&load_plus $&load_minus $&load_held )
set names     = ( plus minus held )
set per_um    = $&ohms_per_um
set reference = $&reference

*------------------------------------------------------------------------------
* Loop gain at each load
*------------------------------------------------------------------------------
* The rings are stopped and a kit rppd carries each measured current in turn.
* measure.post takes the phase margin of each table.
alterparam running = 1
alterparam rings = 0
foreach index 1 2 3
  set name = $names[$index]
  set current = $currents[$index]
  let microns = $reference / ($current * $per_um)
  set microns = $&microns
  alterparam length = $microns
  rusage everything
  reset

  op
  let carried_ua = 1e6 * i(vload)
  let target_ua = 1e6 * $current
  let rail = v(rail_out)
  let pgate = v(xdut.xbias.pgate)
  let ngate = v(xdut.xbias.ngate)
  let drive = v(xdut.xreg.drive)
  echo "$name: rail $&rail V, bias pgate $&pgate V and ngate $&ngate V, pass gate $&drive V"
  echo "$name: load rppd of $microns um carries $&carried_ua uA"
  echo "load_{$name}_ua = $&target_ua"
  print v(vdd) v(vref) v(en) v(ring_en) v(rail_out) carried_ua target_ua > stability_{$name}_op.txt

  ac dec 40 100 1g
  let loop = -v(rail_out) / v(fb)
  let loop_real = real(loop)
  let loop_imag = imag(loop)
  wrdata stability_{$name}.txt loop_real loop_imag
end
rusage everything
.endc

.end
