trim -- comparator offset against its trim code, and the open zero switch
* ------------------------------------------------------------------------------
* trim.sp     comparator trip point against trim code, zero switch
* ------------------------------------------------------------------------------

.param cpn  = 4.6p
.param fclk = 60e6
.param tclk = {1 / fclk}

* supplies
Vdd   vdd  0 {vdd}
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
XNck1 cmp_clk_b cmp_clk   vss vss  sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vdd vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
Xw1   clk_c vss cparasitic c=5f

* trim code and zero, set by the runs below
Vt5   trim5 0 0
Vt4   trim4 0 0
Vt3   trim3 0 0
Vt2   trim2 0 0
Vt1   trim1 0 0
Vt0   trim0 0 0
Vzero zero  0 0

* device under test
Xcmp  p n clk_c outp outn ready trim5 trim4 trim3 trim2 trim1 trim0 zero vdd vss
+     comparator

* logic input on each output and on ready
XL1n  l1 outp  vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL1p  l1 outp  vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
XL2n  l2 outn  vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL2p  l2 outn  vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
XL3n  l3 ready vss vss  sg13_lv_nmos w=0.74u l=0.13u
XL3p  l3 ready vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
Xw2   outp  vss cparasitic c=3f
Xw3   ready vss cparasitic c=3f

.ic v(outp)=0 v(outn)={vdd}

* A shunt of 1 Tohm on every node lets the operating point converge at slow
* with the trim capacitors on; without it codes 15 and 16 found none.
.option method=gear reltol=1e-5 rshunt=1e12

.control
option noinit
save v(outp) v(xcmp.sets) v(xcmp.rsts)
let level  = @vdd[dc] / 2
let supply = @vdd[dc]
let common = 0.595
echo code common_mode input sets_low rsts_low outp_high > trim.txt

* Codes in sign and magnitude, trim5 high for the positive ones: zero, the
* first step, the carry into bit 4 (the largest) and full range.
compose magnitudes values 1 15 16 31
let count = length(magnitudes)

* Each search runs the last decision's wait (one cycle after the decision
* before it) and reads the second decision, as the offset bench does.
let tread = 1n + 16.667n + 8.1n
let steps = 11

let index = -1
while index < 2 * count
  let code = 0
  if index ge count
    let code = -magnitudes[index - count]
  end
  if index ge 0 and index lt count
    let code = magnitudes[index]
  end
  let magnitude = abs(code)
  let side      = 0
  if code gt 0
    let side = supply
  end
  alter vt5 = side
  let rest = magnitude
  let weight = 16
  foreach name vt4 vt3 vt2 vt1 vt0
    let bit = 0
    if rest ge weight
      let bit  = supply
      let rest = rest - weight
    end
    alter $name = bit
    let weight = weight / 2
  end

  * bisection over the differential input
  let low  = -16m
  let high = 16m
  repeat $&steps
    let input = (low + high) / 2
    alter vip = common + input / 2
    alter vin = common - input / 2
    tran 50p $&tread 0 200p
    let final     = length(time) - 1
    let sets_low  = v(xcmp.sets)[final] lt const.level
    let rsts_low  = v(xcmp.rsts)[final] lt const.level
    let outp_high = v(outp)[final] gt const.level
    echo $&code $&common $&input $&sets_low $&rsts_low $&outp_high >> trim.txt
    set p_wins = "$&sets_low"
    setplot const
    destroy all
    if $p_wins
      let high = input
    else
      let low = input
    end
  end
  let index = index + 1
end

* open zero switch at the operating point, code zero, with the inputs 0.4 V
* either side of the common mode and then swapped
foreach name vt5 vt4 vt3 vt2 vt1 vt0 vzero
  alter $name = 0
end
let leak_pa = 0
let cap_inp_ff = 0
let cap_inn_ff = 0
let cap_mismatch_ff = 0
foreach swing 0 0.4 -0.4
  alter vip = common + $swing
  alter vin = common - $swing
  op
  let leak = abs(@n.xcmp.xmz.nsg13_lv_nmos[ids]) * 1e12
  let on_inp = (@n.xcmp.xmz.nsg13_lv_nmos[cdd] + @n.xcmp.xmz.nsg13_lv_nmos[cgdol] + @n.xcmp.xmz.nsg13_lv_nmos[cjd]) * 1e15
  let on_inn = (@n.xcmp.xmz.nsg13_lv_nmos[css] + @n.xcmp.xmz.nsg13_lv_nmos[cgsol] + @n.xcmp.xmz.nsg13_lv_nmos[cjs]) * 1e15
  echo "zero switch at $swing V: leakage $&leak pA, inp $&on_inp fF, inn $&on_inn fF"
  if leak gt leak_pa
    let leak_pa = leak
  end
  if on_inp gt cap_inp_ff
    let cap_inp_ff = on_inp
  end
  if on_inn gt cap_inn_ff
    let cap_inn_ff = on_inn
  end

  * the same on both inputs at equal voltages
  if $swing eq 0
    let cap_mismatch_ff = abs(on_inp - on_inn)
  end
  setplot const
  destroy all
end
echo "zero_leak_pa = $&leak_pa"
echo "zero_cap_inp_ff = $&cap_inp_ff"
echo "zero_cap_inn_ff = $&cap_inn_ff"
echo "zero_cap_mismatch_ff = $&cap_mismatch_ff"
let cap_ff = cap_inp_ff
if cap_inn_ff gt cap_ff
  let cap_ff = cap_inn_ff
end
echo "zero_cap_ff = $&cap_ff"
quit
.endc

.end
