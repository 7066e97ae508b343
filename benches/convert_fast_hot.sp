convert bench at fast_hot: whole converter from power-down at +FS, then -FS
*==============================================================================
* convert_fast_hot.sp  Whole-circuit conversion from power-down
*==============================================================================

* input through the divider's 50 kOhm
* +FS for five samples after the wake-up limit, from 1.05 to 1.7 us, in which
* the slower ring (2.42 MHz) runs one whole period and three stages, so that
* its settled stage delays are known. -FS for the settling of a full-scale
* step (0.8 us) and five samples. Supply power is a row at typ only.
vp   sp   0 pwl(0 {vcm+0.1} 1700n {vcm+0.1} 1701n {vcm-0.1})
vn   sn   0 pwl(0 {vcm-0.1} 1700n {vcm-0.1} 1701n {vcm+0.1})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

.control
* A 1 ns maximum step let one Newton step span a whole level-restore flip,
* which stopped the run every 20 to 50 ns at typ. At 0.25 ns it took the
* same number of iterations and did not stop in a 100 ns test.
tran 0.5n 3160n 0 0.25n
.endc

.include benches/convert_record.inc

.end
