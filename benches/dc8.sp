dc8 -- eight DC inputs across plus and minus 95 % of full scale
* ------------------------------------------------------------------------------
* dc8.sp     endpoint line and full scale from eight DC inputs
* ------------------------------------------------------------------------------

.param fclk  = 60e6
.param tclk  = {1 / fclk}
.param ten   = 20n
.param tfirst = {4 * tclk + 3 * tclk}
.param tframe = {12 * tclk}
.param tstop = {tfirst + 8 * tframe + 60n}

* levels: 95 % of the 0.8 V half scale, 8 steps from negative to positive
.param vstep = {2 * 0.95 * 0.8 / 7}
.param v0 = {-0.95 * 0.8}

.include $ROOT/benches/fixture.spice

* Each level is held from 5 ns after one sampling instant to 5 ns after
* the next, so the track window of its frame sees only that level.
.param ta = 5n
.param te = 1n
Vdif  dif 0 pwl(0 {v0}
+ {tfirst + ta} {v0}                  {tfirst + ta + te} {v0 + vstep}
+ {tfirst + tframe + ta} {v0 + vstep}     {tfirst + tframe + ta + te} {v0 + 2 * vstep}
+ {tfirst + 2 * tframe + ta} {v0 + 2 * vstep} {tfirst + 2 * tframe + ta + te} {v0 + 3 * vstep}
+ {tfirst + 3 * tframe + ta} {v0 + 3 * vstep} {tfirst + 3 * tframe + ta + te} {v0 + 4 * vstep}
+ {tfirst + 4 * tframe + ta} {v0 + 4 * vstep} {tfirst + 4 * tframe + ta + te} {v0 + 5 * vstep}
+ {tfirst + 5 * tframe + ta} {v0 + 5 * vstep} {tfirst + 5 * tframe + ta + te} {v0 + 6 * vstep}
+ {tfirst + 6 * tframe + ta} {v0 + 6 * vstep} {tfirst + 6 * tframe + ta + te} {v0 + 7 * vstep})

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
wrdata dc8.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.xcore.xbsp.gate) v(inp) v(inn)
quit
.endc

.end
