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
.param vnear  = {0.9 * 0.8}
.param lsb    = {1.6 * vref / 512}

* An input on a code edge turns a held error of a few hundredths of an LSB
* into a whole code, so the wake-up inputs sit at code centres. A first run
* (phase 0) converts four levels 0.5 LSB apart about each input, steadily,
* and the wake-up run (phase 1) takes the middle of the code seen most often.
.param phase  = 0
.param dpos   = 0
.param dneg   = 0
.param ten0   = 20n
.param tfirst = {7 * tclk}
.param tframe = {12 * tclk}
.param ta     = 5n
.param te     = 1n

.include $ROOT/benches/fixture.spice

* phase 0: each level held from 5 ns after one sampling instant to the next
Vstair dstair 0 pwl(0 {vnear - 0.75 * lsb}
+ {tfirst + ta} {vnear - 0.75 * lsb}               {tfirst + ta + te} {vnear - 0.25 * lsb}
+ {tfirst + tframe + ta} {vnear - 0.25 * lsb}      {tfirst + tframe + ta + te} {vnear + 0.25 * lsb}
+ {tfirst + 2 * tframe + ta} {vnear + 0.25 * lsb}  {tfirst + 2 * tframe + ta + te} {vnear + 0.75 * lsb}
+ {tfirst + 3 * tframe + ta} {vnear + 0.75 * lsb}  {tfirst + 3 * tframe + ta + te} {-vnear - 0.75 * lsb}
+ {tfirst + 4 * tframe + ta} {-vnear - 0.75 * lsb} {tfirst + 4 * tframe + ta + te} {-vnear - 0.25 * lsb}
+ {tfirst + 5 * tframe + ta} {-vnear - 0.25 * lsb} {tfirst + 5 * tframe + ta + te} {-vnear + 0.25 * lsb}
+ {tfirst + 6 * tframe + ta} {-vnear + 0.25 * lsb} {tfirst + 6 * tframe + ta + te} {-vnear + 0.75 * lsb})
Venst  enst 0 pwl(0 0 {ten0} 0 {ten0 + 100p} {vdd})

* phase 1: near plus full scale, near minus once powered down
Vwake  dwake 0 pwl(0 {vnear + dpos * lsb} {toff + 50n} {vnear + dpos * lsb}
+                  {toff + 51n} {-vnear + dneg * lsb})
Venw   enw 0 pwl(0 0 {ten1} 0 {ten1 + 100p} {vdd} {toff} {vdd} {toff + 100p} 0
+                {ten2} 0 {ten2 + 100p} {vdd})

* input, 50 ohm a side
Eip   sinp 0 vol='v(vcmn) + (v(dstair) * (1 - phase) + v(dwake) * phase) / 2'
Ein   sinn 0 vol='v(vcmn) - (v(dstair) * (1 - phase) + v(dwake) * phase) / 2'
Vcm   vcmn 0 {vcm}
Rip   sinp inp 50
Rin   sinn inn 50

* enable
Een   en_s 0 vol='v(enst) * (1 - phase) + v(enw) * phase'

.control
let tclkv = 1 / 60e6
let vth   = @vdd[dc] / 2

* phase 0: eight steady conversions
let tstop0 = 7 * tclkv + 8 * 12 * tclkv + 60e-9
tran 1n $&tstop0 0 0.2n uic
let word = (v(d8) gt vth) * 256 + (v(d7) gt vth) * 128 + (v(d6) gt vth) * 64
+        + (v(d5) gt vth) * 32 + (v(d4) gt vth) * 16 + (v(d3) gt vth) * 8
+        + (v(d2) gt vth) * 4 + (v(d1) gt vth) * 2 + (v(d0) gt vth)
let codes = vector(8)
let k = 0
while k < 8
  let edge = k + 1
  meas tran tword when v(valid)=$&vth rise=$&edge
  let tread = tword + 5e-9
  meas tran code find word at=$&tread
  let codes[k] = code
  let k = k + 1
end
let plus1 = codes[0]
let plus2 = codes[1]
let plus3 = codes[2]
let plus4 = codes[3]
let minus1 = codes[4]
let minus2 = codes[5]
let minus3 = codes[6]
let minus4 = codes[7]
echo "staircase codes, plus side: $&plus1 $&plus2 $&plus3 $&plus4"
echo "staircase codes, minus side: $&minus1 $&minus2 $&minus3 $&minus4"

* centre of the most frequent code of each side, in LSB from the nominal input
let centres = vector(2)
let side = 0
while side < 2
  let best = 0
  let bestcount = 0
  let i = 0
  while i < 4
    let count = 0
    let j = 0
    while j < 4
      if codes[4 * side + j] eq codes[4 * side + i]
        let count = count + 1
      end
      let j = j + 1
    end
    if count gt bestcount
      let bestcount = count
      let best = i
    end
    let i = i + 1
  end
  let total = 0
  let j = 0
  while j < 4
    if codes[4 * side + j] eq codes[4 * side + best]
      let total = total + 0.5 * j - 0.75
    end
    let j = j + 1
  end
  let centres[side] = total / bestcount
  let side = side + 1
end
let dposv = centres[0]
let dnegv = centres[1]
echo "wake-up inputs: $&dposv LSB from plus, $&dnegv LSB from minus"

* phase 1: two enable cycles at the code centres
alterparam dpos = $&dposv
alterparam dneg = $&dnegv
alterparam phase = 1
destroy all
reset
let tclkv = 1 / 60e6
let vth   = @vdd[dc] / 2
let ten2v  = 60.5 * tclkv + 0.2e-9
let tstop1 = ten2v + 6 * tclkv + 3 * 12 * tclkv + 30e-9
tran 1n $&tstop1 0 0.2n uic

* delay from en to the sampling instant, where the switch gate falls through vdd/2
let ten2m = ten2v - 10e-9
meas tran en_to_sample_1 trig v(en) val=$&vth rise=1 targ v(xadc.xcore.xbsp.gate) val=$&vth fall=1
meas tran en_to_sample_2 trig v(en) val=$&vth td=$&ten2m rise=1 targ v(xadc.xcore.xbsp.gate) val=$&vth td=$&ten2v fall=1
let en_to_sample_ns = max(en_to_sample_1, en_to_sample_2) * 1e9
echo "en_to_sample_ns = $&en_to_sample_ns"

set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(en)
+ v(xadc.xcore.xbsp.gate) v(xadc.xcore.p) v(xadc.xcore.n)
quit
.endc

.end
