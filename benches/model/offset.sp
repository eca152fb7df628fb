offset -- comparator offset at the measured first and last common mode, for the converter model
* ------------------------------------------------------------------------------
* offset.sp     comparator trip point by bisection
* ------------------------------------------------------------------------------

.include {{header}}
.include {{netlist}}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* the opening lines of every model deck, so that the draw matches theirs
Xcmp  p n clk_c decision decision_b ready trim5 trim4 trim3 trim2 trim1 trim0 zero vdd vss  comparator
XNck1 cmp_clk_b cmp_clk   vss vss  sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vdd vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
XNld  load decision vss vss  sg13_lv_nmos w=0.74u l=0.13u
XPld  load decision vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
Xwck  clk_c    vss cparasitic c=5f
Xwdc  decision vss cparasitic c=3f

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param cpn  = 4.6p
.param fclk = 60e6
.param tclk = {1 / fclk}

Vdd   vdd 0 {vdd}
Vss   vss 0 0

* comparator trim and zero held low
Vtrim5  trim5 vss 0
Vtrim4  trim4 vss 0
Vtrim3  trim3 vss 0
Vtrim2  trim2 vss 0
Vtrim1  trim1 vss 0
Vtrim0  trim0 vss 0
Vzero   zero  vss 0

* held inputs: P/N capacitance, charged through a high resistance
Vip   sip 0 {vcm}
Vin   sin 0 {vcm}
Rip   sip p 100k
Rin   sin n 100k
Cp    p vss {cpn}
Cn    n vss {cpn}

* clock: logic output with 100 ps edges into the clock buffer
Vck   ck_s 0 pulse(0 {vdd} 1n 100p 100p {0.5 * tclk - 100p} {tclk})
Rck   ck_s cmp_clk 50

.ic v(decision)=0 v(decision_b)={vdd}

* the offset bench's tolerance, tighter than the sign-off setting
.option method=gear reltol=1e-5

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------

* Each search run evaluates twice and reads the second decision, after the
* wait that precedes it in a frame: 3.5 cycles of reset before the first
* decision, one cycle before the last. The tail node is still recovering
* after either wait, and its voltage moves the offset.
.control
option noinit
save v(decision) v(xcmp.sets) v(xcmp.rsts)
let level  = @vdd[dc] / 2
let supply = @vdd[dc]
echo bit common_mode input sets_low rsts_low outp_high > {{output}}

compose common_of values {{common_first}} {{common_last}}
compose period_of values 66.667n 16.667n
compose bit_of    values 8 0
let index = 0

* 12 halvings of +/- 64 mV end 31 uV wide, and reach a slip's offset too
let steps = 12

while index < 2
  let common = common_of[index]
  let period = period_of[index]
  let bit    = bit_of[index]
  let tread  = 1n + period + 8.1n
  alter @vck[pulse] = [ 0 $&supply 1n 100p 100p 8.233n $&period ]

  let low  = -64m
  let high = 64m
  let step = 0
  while step < steps
    let input = (low + high) / 2
    alter vip = common + input / 2
    alter vin = common - input / 2
    tran 50p $&tread 0 200p
    let final     = length(time) - 1
    let sets_low  = v(xcmp.sets)[final] lt const.level
    let rsts_low  = v(xcmp.rsts)[final] lt const.level
    let outp_high = v(decision)[final] gt const.level
    echo $&bit $&common $&input $&sets_low $&rsts_low $&outp_high >> {{output}}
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

{{draws}}
quit
.endc

.end
