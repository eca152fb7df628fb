sine -- SNDR of a near-Nyquist coherent sine, 32 conversions
* ------------------------------------------------------------------------------
* sine.sp     coherent near-Nyquist sine through the whole converter
* ------------------------------------------------------------------------------

* 32 samples at 5 MS/s, input in bin 15 (2.34375 MHz) at -1 dBFS
.param fclk  = 60e6
.param nconv = 32
.param fin   = {15 / 32 * fclk / 12}
.param amp   = {0.8 * 10 ** (-1 / 20)}
.param ten   = 20n
.param tstop = {ten + 100n + nconv * 200n + 20n}

.include $ROOT/benches/fixture.spice

* input, 50 ohm a side
Vip   sinp 0 sin({vcm} {amp / 2} {fin})
Vin   sinn 0 sin({vcm} {-amp / 2} {fin})
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Ven   en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})

.tran 1n {tstop} 0 0.2n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.xcore.xbsp.gate) v(xadc.xcore.xbsn.gate)
+ v(xadc.xcore.pre7_t) v(xadc.xcore.pre6_t) v(xadc.xcore.pre5_t) v(xadc.xcore.pre4_t)
+ v(xadc.xcore.pre3_t) v(xadc.xcore.pre2_t) v(xadc.xcore.pre1_t) v(xadc.xcore.pre0_t)
+ v(xadc.xcore.pre7_c) v(xadc.xcore.pre6_c) v(xadc.xcore.pre5_c) v(xadc.xcore.pre4_c)
+ v(xadc.xcore.pre3_c) v(xadc.xcore.pre2_c) v(xadc.xcore.pre1_c) v(xadc.xcore.pre0_c)
+ v(xadc.xcore.polp7_t) v(xadc.xcore.polp6_t) v(xadc.xcore.polp5_t) v(xadc.xcore.polp4_t)
+ v(xadc.xcore.polp3_t) v(xadc.xcore.polp2_t) v(xadc.xcore.polp1_t) v(xadc.xcore.polp0_t)
+ v(xadc.xcore.poln7_t) v(xadc.xcore.poln6_t) v(xadc.xcore.poln5_t) v(xadc.xcore.poln4_t)
+ v(xadc.xcore.poln3_t) v(xadc.xcore.poln2_t) v(xadc.xcore.poln1_t) v(xadc.xcore.poln0_t)
quit
.endc

.end
