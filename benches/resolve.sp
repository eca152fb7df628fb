resolve -- comparator decision time for a 0.5 mV input
* ------------------------------------------------------------------------------
* resolve.sp     comparator decision time, 0.5 mV input
* ------------------------------------------------------------------------------

.param vcmr = 0.52
.param cpn  = 4.6p

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* held inputs: P/N capacitance, charged through a high resistance
Vpa  spa 0 {vcmr}
Vna  sna 0 {vcmr}
Vpb  spb 0 {vcmr}
Vnb  snb 0 {vcmr}
Rpa  spa pa 100k
Rna  sna na 100k
Rpb  spb pb 100k
Rnb  snb nb 100k
Cpa  pa vss {cpn}
Cna  na vss {cpn}
Cpb  pb vss {cpn}
Cnb  nb vss {cpn}

* clock: bench source through two logic-sized inverters
Vck  ck0 0 pulse(0 {vdd} 5n 100p 100p 8.2n 16.67n)
Rck  ck0 ck1 50
XMck1n ck2 ck1 vss vss sg13_lv_nmos w=0.74u l=0.13u
XMck1p ck2 ck1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMck2n clk ck2 vss vss sg13_lv_nmos w=2u    l=0.13u ng=2
XMck2p clk ck2 vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=2

* devices under test: a sets outp from low, b sets outn from low
Xa  pa na clk outpa outna readya vss vss vss vss vss vss vss vdd vss comparator
Xb  pb nb clk outpb outnb readyb vss vss vss vss vss vss vss vdd vss comparator

* logic input load on each decision output
XLa1n la1 outpa vss vss sg13_lv_nmos w=0.74u l=0.13u
XLa1p la1 outpa vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLa2n la2 outna vss vss sg13_lv_nmos w=0.74u l=0.13u
XLa2p la2 outna vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLb1n lb1 outpb vss vss sg13_lv_nmos w=0.74u l=0.13u
XLb1p lb1 outpb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLb2n lb2 outnb vss vss sg13_lv_nmos w=0.74u l=0.13u
XLb2p lb2 outnb vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* logic input and wire load on each ready
XLa3n la3 readya vss vss sg13_lv_nmos w=0.74u l=0.13u
XLa3p la3 readya vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLb3n lb3 readyb vss vss sg13_lv_nmos w=0.74u l=0.13u
XLb3p lb3 readyb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Xwa   readya vss cparasitic c=3f
Xwb   readyb vss cparasitic c=3f

* latch states before the first evaluation
.ic v(outpa)=0 v(outna)={vdd} v(outpb)={vdd} v(outnb)=0

.option method=gear reltol=1e-5

.control
option noinit
let level     = @vdd[dc] / 2
let common    = @vpa[dc]
let overdrive = 0.5m

* Under mismatch each comparator's trip point is found first, by bisection at
* the same clock edge, and the 0.5 mV is applied beyond it. A fixed 0.5 mV
* input is decided the wrong way, or not at all, once the offset passes it.
save v(xa.sets) v(xb.sets)
let low_a  = -16m
let high_a = 16m
let low_b  = -16m
let high_b = 16m
repeat 10
  let input_a = (low_a + high_a) / 2
  let input_b = (low_b + high_b) / 2
  alter vpa = common + input_a / 2
  alter vna = common - input_a / 2
  alter vpb = common + input_b / 2
  alter vnb = common - input_b / 2
  tran 50p 13n 0 200p
  let final  = length(time) - 1
  let sets_a = v(xa.sets)[final]
  let sets_b = v(xb.sets)[final]
  set sets_a = "$&sets_a"
  set sets_b = "$&sets_b"
  setplot const
  destroy all
  if $sets_a lt level
    let high_a = input_a
  else
    let low_a = input_a
  end
  if $sets_b lt level
    let high_b = input_b
  else
    let low_b = input_b
  end
end
let trip_a_mv = (low_a + high_a) / 2 * 1e3
let trip_b_mv = (low_b + high_b) / 2 * 1e3
echo "trip points: a $&trip_a_mv mV, b $&trip_b_mv mV"

* decision times, a deciding for P and b for N
alter vpa = common + (low_a + high_a) / 4 + overdrive / 2
alter vna = common - (low_a + high_a) / 4 - overdrive / 2
alter vpb = common + (low_b + high_b) / 4 - overdrive / 2
alter vnb = common - (low_b + high_b) / 4 + overdrive / 2
save v(clk) v(outpa) v(outna) v(outpb) v(outnb) v(readya) v(readyb)
tran 5p 14n
meas tran tclk when v(clk)=$&level rise=1
meas tran tpa  when v(outpa)=$&level rise=1
meas tran tnb  when v(outnb)=$&level rise=1

* ready against the decision settled: both outputs within a tenth of vdd
* of their rails
let high = 0.9 * @vdd[dc]
let low  = 0.1 * @vdd[dc]
meas tran tpa_set  when v(outpa)=$&high rise=1
meas tran tna_set  when v(outna)=$&low  fall=1
meas tran tnb_set  when v(outnb)=$&high rise=1
meas tran tpb_set  when v(outpb)=$&low  fall=1
meas tran tready_a when v(readya)=$&level rise=1
meas tran tready_b when v(readyb)=$&level rise=1
let settled_a = tpa_set
if tna_set gt tpa_set
  let settled_a = tna_set
end
let settled_b = tnb_set
if tpb_set gt tnb_set
  let settled_b = tpb_set
end
let ready_lag_a_ns = (tready_a - settled_a) * 1e9
let ready_lag_b_ns = (tready_b - settled_b) * 1e9
let ready_lag_ns   = ready_lag_a_ns
if ready_lag_b_ns lt ready_lag_a_ns
  let ready_lag_ns = ready_lag_b_ns
end
let delay_rise_ns = (tpa - tclk) * 1e9
let delay_fall_ns = (tnb - tclk) * 1e9
let delay_ns      = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
print delay_rise_ns delay_fall_ns delay_ns
print ready_lag_a_ns ready_lag_b_ns ready_lag_ns
quit
.endc

.end
