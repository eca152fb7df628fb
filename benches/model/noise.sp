noise -- comparator input-referred noise estimate at the start of regeneration, for the converter model
* ------------------------------------------------------------------------------
* noise.sp     comparator noise estimate from .noise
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
* Bias
* ------------------------------------------------------------------------------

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

* inputs and clock at their values when regeneration starts
Vip   p    0 {{p}} ac 1
Vin   n    0 {{n}}
Vck   ck_s 0 {vdd}
Rck   ck_s cmp_clk 50

* The integration and regeneration nodes are held at their transient values
* through inductors, which pin the DC point and open over the noise band.
Lxn   xcmp.xn  hold_xn  1e3
Lxp   xcmp.xp  hold_xp  1e3
Lson  xcmp.son hold_son 1e3
Lsop  xcmp.sop hold_sop 1e3
Vxn   hold_xn  0 {{xn}}
Vxp   hold_xp  0 {{xp}}
Vson  hold_son 0 {{son}}
Vsop  hold_sop 0 {{sop}}

.nodeset v(decision)=0 v(decision_b)={vdd}

* solver named, because KLU does not run .noise
.option sparse

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------

* The comparator is biased at its state when regeneration starts, and the
* input-referred noise to xn - xp is integrated up to 1 / (2 Tint), the noise
* bandwidth of an integration over Tint from the clock edge.
.control
op
set held = "$&v(xcmp.tail) $&v(clk_c)"
noise v(xcmp.xn, xcmp.xp) vip dec 20 {{band_low}} {{band_high}}
setplot noise2
echo "tail clock rms output_rms" > {{output}}
echo "$held $&inoise_total $&onoise_total" >> {{output}}

{{draws}}
quit
.endc

.end
