overrange -- inputs beyond full scale, in either sign
* ------------------------------------------------------------------------------
* overrange.sp     110 % of full scale, each sign, then mid-scale
* ------------------------------------------------------------------------------

.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param ten    = 20n
.param tfirst = {4 * tclk + 3 * tclk}
.param tframe = {12 * tclk}
.param tstop  = {tfirst + 3 * tframe + 60n}

* 110 % of the 0.8 V half scale: 0.16 to 1.04 V a side
.param vover = {1.1 * 0.8}

.include $ROOT/benches/fixture.spice

* levels change 5 ns after a sampling instant, as in dc8
.param ta = 5n
.param te = 1n
Vdif  dif 0 pwl(0 {vover}
+ {tfirst + ta} {vover}           {tfirst + ta + te} {-vover}
+ {tfirst + tframe + ta} {-vover} {tfirst + tframe + ta + te} 0)

* input, 50 ohm a side
Eip   sinp 0 vol='v(vcmn) + v(dif) / 2'
Ein   sinn 0 vol='v(vcmn) - v(dif) / 2'
Vcm   vcmn 0 {vcm}
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Ven   en_s 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})

.tran 1n {tstop} 0 0.2n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata overrange.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.xcore.xbsp.gate) v(inp) v(inn)
quit
.endc

.end
