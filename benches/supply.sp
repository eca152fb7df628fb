supply -- analog supply current at 5 MS/s
* ------------------------------------------------------------------------------
* supply.sp     supply and reference current over two frames
* ------------------------------------------------------------------------------

.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param ten    = 20n
.param tfirst = {7 * tclk}
.param nframe = 2
.param tstop  = {tfirst + nframe * 12 * tclk + 5n}

.include $ROOT/benches/fixture.spice

* input: half of the positive full scale, 50 ohm a side
Vip   sinp 0 {vcm + 0.2}
Vin   sinn 0 {vcm - 0.2}
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Ven   en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})

.tran 1n {tstop} 0 0.2n uic

* averages over whole frames from the first sampling instant
.meas tran idd_avg   avg i(Vdd)   from={tfirst} to={tfirst + nframe * 12 * tclk}
.meas tran iref_avg  avg i(Viref) from={tfirst} to={tfirst + nframe * 12 * tclk}
.meas tran idd_ua    param='-idd_avg * 1e6'
.meas tran iref_ua   param='iref_avg * 1e6'

.end
