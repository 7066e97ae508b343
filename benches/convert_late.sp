convert_late record: the convert bench with every window opened twice as late
*==============================================================================
* convert_late.sp  Whole-circuit conversion, windows twice as late
*==============================================================================

* input through the divider's 50 kOhm
* The slow_cold deck's plateaus, each lengthened by the time its window now
* opens later: +FS to 3.2 us, -FS to 5.41 us, then mid-scale to the end.
vp   sp   0 pwl(0 {vcm+0.1} 3200n {vcm+0.1} 3201n {vcm-0.1} 5410n {vcm-0.1} 5411n {vcm})
vn   sn   0 pwl(0 {vcm-0.1} 3200n {vcm-0.1} 3201n {vcm+0.1} 5410n {vcm+0.1} 5411n {vcm})
xrp  sp   vinp 0 rppd w=1u l=190u
xrn  sn   vinn 0 rppd w=1u l=190u

.control
tran 0.5n 6160n 0 0.25n
.endc

.include benches/convert_record.inc

.end
