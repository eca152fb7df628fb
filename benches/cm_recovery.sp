cm_recovery -- conversion at 0.30 V common mode, then at 0.60 V
* ------------------------------------------------------------------------------
* cm_recovery.sp     recovery from an input common mode below the range
* ------------------------------------------------------------------------------

* At 0.30 V the comparator pair may not fire and the latch keeps its last
* decision, so the first code is unspecified. The conversions that follow at
* 0.60 V must agree with each other.
.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param ten    = 20n
.param tfirst = {7 * tclk}
.param tstop  = {tfirst + 3 * 12 * tclk + 40n}
.param vd     = 0.2

.include $ROOT/benches/fixture.spice

* common mode 0.30 V for the first frame, 0.60 V after its sampling instant
Vcmx  vcmn 0 pwl(0 0.3 {tfirst + 5n} 0.3 {tfirst + 6n} {vcm})
Eip   sinp 0 vol='v(vcmn) + {vd} / 2'
Ein   sinn 0 vol='v(vcmn) - {vd} / 2'
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Ven   en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})

.tran 1n {tstop} 0 0.2n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata cm_recovery.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
quit
.endc

.end
