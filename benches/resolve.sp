resolve -- comparator decision time for a 0.5 mV input
* ------------------------------------------------------------------------------
* resolve.sp     comparator decision time, 0.5 mV input
* ------------------------------------------------------------------------------

.param vcmr = 0.52
.param vdif = 0.5m
.param cpn  = 4.6p

* supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* held inputs: P/N capacitance, charged through a high resistance
Vip  sip 0 {vcmr + vdif/2}
Vin  sin 0 {vcmr - vdif/2}
Rip  sip pa 100k
Rin  sin na 100k
Cpa  pa vss {cpn}
Cna  na vss {cpn}
Rjp  sin pb 100k
Rjn  sip nb 100k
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
Xa  pa na clk outpa outna vdd vss comparator
Xb  pb nb clk outpb outnb vdd vss comparator

* logic input load on each decision output
XLa1n la1 outpa vss vss sg13_lv_nmos w=0.74u l=0.13u
XLa1p la1 outpa vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLa2n la2 outna vss vss sg13_lv_nmos w=0.74u l=0.13u
XLa2p la2 outna vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLb1n lb1 outpb vss vss sg13_lv_nmos w=0.74u l=0.13u
XLb1p lb1 outpb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XLb2n lb2 outnb vss vss sg13_lv_nmos w=0.74u l=0.13u
XLb2p lb2 outnb vdd vdd sg13_lv_pmos w=1.12u l=0.13u

* latch states before the first evaluation
.ic v(outpa)=0 v(outna)={vdd} v(outpb)={vdd} v(outnb)=0

.option method=gear reltol=1e-4
.tran 5p 14n

.meas tran tclk  when v(clk)={vdd/2} rise=1
.meas tran tpa   when v(outpa)={vdd/2} rise=1
.meas tran tnb   when v(outnb)={vdd/2} rise=1
.meas tran delay_rise_ns param='(tpa - tclk)*1e9'
.meas tran delay_fall_ns param='(tnb - tclk)*1e9'
.meas tran delay_ns param='max(delay_rise_ns, delay_fall_ns)'

.end
