wakeup -- first conversion after enable against the steady code
* ------------------------------------------------------------------------------
* wakeup.sp     two enable cycles, near plus then near minus full scale
* ------------------------------------------------------------------------------

* en rises 0.2 ns after a falling clock edge, so the first synchroniser stage
* misses that edge and the sampling instant comes at its latest, 91.7 ns
* after en plus the driver delays.
.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param ten1   = {2.5 * tclk + 0.2n}
.param toff   = {ten1 + 4 * 12 * tclk - 8 * tclk}
.param ten2   = {60.5 * tclk + 0.2n}
.param tstop  = {ten2 + 6 * tclk + 3 * 12 * tclk + 30n}
.param vnear  = {0.9 * 0.8}

.include $ROOT/benches/fixture.spice

* input: near plus full scale, near minus once powered down
Vdif  dif 0 pwl(0 {vnear} {toff + 50n} {vnear} {toff + 51n} {-vnear})
Eip   sinp 0 vol='v(vcmn) + v(dif) / 2'
Ein   sinn 0 vol='v(vcmn) - v(dif) / 2'
Vcm   vcmn 0 {vcm}
Rip   sinp inp 50
Rin   sinn inn 50

* enable: on, off during the fourth conversion, on again
Ven   en_s 0 pwl(0 0 {ten1} 0 {ten1 + 100p} {vdd} {toff} {vdd} {toff + 100p} 0
+                {ten2} 0 {ten2 + 100p} {vdd})

.tran 1n {tstop} uic

* delay from en to the sampling instant, where the switch gate falls through vdd/2
.meas tran en_to_sample_1 trig v(en) val={vdd / 2} rise=1
+                         targ v(xadc.xcore.xbsp.gate) val={vdd / 2} fall=1
.meas tran en_to_sample_2 trig v(en) val={vdd / 2} td={ten2 - 10n} rise=1
+                         targ v(xadc.xcore.xbsp.gate) val={vdd / 2} td={ten2} fall=1
.meas tran en_to_sample_ns param='max(en_to_sample_1, en_to_sample_2) * 1e9'

.control
run
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(en)
quit
.endc

.end
