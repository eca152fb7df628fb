offset -- comparator offset at the first and last decision, supply current
* ------------------------------------------------------------------------------
* offset.sp     comparator offset and supply current at its own clock
* ------------------------------------------------------------------------------

.param cpn  = 4.6p
.param fclk = 60e6
.param tclk = {1 / fclk}

* supplies, with the comparator and its clock buffer apart
Vdd   vdd  0 {vdd}
Vcmp  vcmp 0 {vdd}
Vbuf  vbuf 0 {vdd}
Vss   vss  0 0

* held inputs: P/N capacitance, charged through a high resistance
Vip   sip 0 {vcm}
Vin   sin 0 {vcm}
Rip   sip p 100k
Rin   sin n 100k
Cp    p vss {cpn}
Cn    n vss {cpn}

* clock: logic output with 100 ps edges, then the clock buffer of adc_core
Vck   ck_s 0 pulse(0 {vdd} 1n 100p 100p {0.5 * tclk - 100p} {tclk})
Rck   ck_s cmp_clk 50
XNck1 cmp_clk_b cmp_clk   vss  vss   sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vbuf vbuf  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss  vss   sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vbuf vbuf  sg13_lv_pmos w=4u   l=0.13u ng=2
Xw1   clk_c vss cparasitic c=5f

* device under test
Xcmp  p n clk_c outp outn ready vss vss vss vss vss vss vss vcmp vss comparator

* logic input on each output
XL1n  l1 outp vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL1p  l1 outp vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
XL2n  l2 outn vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL2p  l2 outn vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
XL3n  l3 ready vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL3p  l3 ready vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
Xw2   outp  vss cparasitic c=3f
Xw3   ready vss cparasitic c=3f

.ic v(outp)=0 v(outn)={vdd}

* A looser reltol moved the trip point by 0.1 mV at slow.
.option method=gear reltol=1e-5

.control
option noinit
save v(outp) v(xcmp.sets) v(xcmp.rsts) i(vcmp) i(vbuf)
let level  = @vdd[dc] / 2
let supply = @vdd[dc]
echo bit common_mode input sets_low rsts_low outp_high > offset.txt

* Each search run evaluates twice and reads the second decision. The first
* decision of a frame (b8) comes 3.5 cycles of reset after the last frame's b0,
* the last one (b0) a cycle after the decision before it. The tail node is still
* recovering after either wait, and its voltage moves the offset. 0.595 V is
* the P/N common mode at the end of a conversion at slow.
compose common_of values 0.600 0.595
compose period_of values 66.667n 16.667n
let index = 0
let steps = 10

foreach bit 8 0
  let common = common_of[index]
  let period = period_of[index]
  let tread  = 1n + period + 8.1n
  alter @vck[pulse] = [ 0 $&supply 1n 100p 100p 8.233n $&period ]

  * bisection over the differential input
  let low  = -16m
  let high = 16m
  let step = 0
  repeat $&steps
    let input = (low + high) / 2
    alter vip = common + input / 2
    alter vin = common - input / 2
    tran 50p $&tread 0 200p
    let final     = length(time) - 1
    let sets_low  = v(xcmp.sets)[final] lt const.level
    let rsts_low  = v(xcmp.rsts)[final] lt const.level
    let outp_high = v(outp)[final] gt const.level
    echo $bit $&common $&input $&sets_low $&rsts_low $&outp_high >> offset.txt

    * supply current over the last whole cycle of the last run
    if index = 1 and step = steps - 1
      let tfrom = tread - period
      meas tran cmp_avg avg i(vcmp) from=$&tfrom to=$&tread
      meas tran buf_avg avg i(vbuf) from=$&tfrom to=$&tread
      let idd_ua       = -cmp_avg * 1e6
      let idd_clock_ua = -buf_avg * 1e6
      echo "idd_ua = $&idd_ua"
      echo "idd_clock_ua = $&idd_clock_ua"
    end

    set p_wins = "$&sets_low"
    setplot const
    destroy all
    if $p_wins
      let high = input
    else
      let low = input
    end
    let step = step + 1
  end
  let index = index + 1
end
quit
.endc

.end
