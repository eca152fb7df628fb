noise_bias -- comparator state at the start of regeneration, for the noise estimate
* ------------------------------------------------------------------------------
* noise_bias.sp     comparator bias at the start of regeneration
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

.param cpn    = 4.6p
.param common = {{common}}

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

* held inputs at 0.5 mV, P/N capacitance charged through a high resistance
Vip   sip 0 {common + 0.25m}
Vin   sin 0 {common - 0.25m}
Rip   sip p 100k
Rin   sin n 100k
Cp    p vss {cpn}
Cn    n vss {cpn}

* clock: two decisions with the wait of the first decision of a frame
Vck   ck_s 0 pulse(0 {vdd} 1n 100p 100p 8.233n 66.667n)
Rck   ck_s cmp_clk 50

.ic v(decision)=0 v(decision_b)={vdd}
.option method=gear reltol=1e-5

* ------------------------------------------------------------------------------
* Second decision
* ------------------------------------------------------------------------------

* Regeneration is taken to start where the mean of son and sop, at vdd
* through reset, has fallen by a tenth of vdd after the second clock edge.
.control
option noinit
save v(p) v(n) v(clk_c) v(xcmp.xn) v(xcmp.xp) v(xcmp.son) v(xcmp.sop) v(xcmp.tail)
let supply = @vdd[dc]
let half   = supply / 2
let drop   = 0.9 * supply
tran 20p 76n 0 10p
let outer = (v(xcmp.son) + v(xcmp.sop)) / 2
meas tran edge when v(clk_c)=$&half rise=2
meas tran start when outer=$&drop fall=1 td=$&edge
let integration = start - edge
set bias = "{{common}} $&edge $&start $&integration"
foreach node p n clk_c xcmp.xn xcmp.xp xcmp.son xcmp.sop xcmp.tail
  meas tran value find v($node) at=$&start
  set bias = "$bias $&value"
  unlet value
end
echo "common_mode edge start integration p n clock xn xp son sop tail" > {{output}}
echo "$bias" >> {{output}}

{{draws}}
quit
.endc

.end
