convert bench at the typical corner: whole converter from power-down at +FS, then -FS and mid-scale
*==============================================================================
* convert_typ.sp   Whole-circuit conversion from power-down
*==============================================================================

* input through the divider's 50 kOhm
* +FS until the slower ring (1.64 MHz) has run one whole period and three
* stages after the wake-up limit, from 1.05 to 1.8 us, so that its settled
* stage delays are known. -FS for the settling of a full-scale step (0.8 us)
* and five samples, then mid-scale for 150 ns and three clock periods of
* supply power.
vp   sp   0 pwl(0 {vcm+0.1} 1800n {vcm+0.1} 1801n {vcm-0.1} 3210n {vcm-0.1} 3211n {vcm})
vn   sn   0 pwl(0 {vcm-0.1} 1800n {vcm-0.1} 1801n {vcm+0.1} 3210n {vcm+0.1} 3211n {vcm})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

.control
* A 1 ns maximum step let one Newton step span a whole level-restore flip,
* which stopped the run every 20 to 50 ns at typ. At 0.25 ns it took the
* same number of iterations and did not stop in a 100 ns test.
tran 0.5n 3760n 0 0.25n
.endc

.include benches/convert_record.inc

.end
