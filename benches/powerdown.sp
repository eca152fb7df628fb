powerdown -- analog current with en low, entered mid-conversion
* ------------------------------------------------------------------------------
* powerdown.sp     power-down entry during a conversion, then 1 us off
* ------------------------------------------------------------------------------

* en falls halfway through the second conversion, after b8 and b7 are
* decided, so polarity switches are closed at the moment of entry.
.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param ten    = 20n
.param toff   = {7 * tclk + 12 * tclk + 6 * tclk + 2n}
.param tstop  = {toff + 1u}

.include $ROOT/benches/fixture.spice

* input: a quarter of the positive full scale, 50 ohm a side
Vip   sinp 0 {vcm + 0.1}
Vin   sinn 0 {vcm - 0.1}
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Ven   en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd} {toff} {vdd} {toff + 100p} 0)

.tran 1n {tstop} 0 0.2n uic

* leakage over the last half of the power-down
.meas tran idd_avg      avg i(Vdd)   from={toff + 500n} to={tstop}
.meas tran idd_ua       param='-idd_avg * 1e6'

* reference pin at entry, and over the same window one frame earlier, in
* the middle of a conversion that goes on
.meas tran iref_max     max i(Viref) from={toff} to={toff + 50n}
.meas tran iref_min     min i(Viref) from={toff} to={toff + 50n}
.meas tran iref_peak_ua param='max(abs(iref_max), abs(iref_min)) * 1e6'
.meas tran iref_charge  integ i(Viref) from={toff} to={toff + 50n}
.meas tran iref_charge_pc param='iref_charge * 1e12'
.meas tran fref_max     max i(Viref) from={toff - 12 * tclk} to={toff - 12 * tclk + 50n}
.meas tran fref_min     min i(Viref) from={toff - 12 * tclk} to={toff - 12 * tclk + 50n}
.meas tran iref_peak_frame_ua param='max(abs(fref_max), abs(fref_min)) * 1e6'
.meas tran fref_charge  integ i(Viref) from={toff - 12 * tclk} to={toff - 12 * tclk + 50n}
.meas tran iref_charge_frame_pc param='fref_charge * 1e12'

.end
