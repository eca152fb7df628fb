sampling -- sampled P/N error against input level and slope, for the converter model
* ------------------------------------------------------------------------------
* sampling.sp     sampling switch pair on the cdac, near-Nyquist sine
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

* precharged array, polarity switches open
Xdac  p n vref
+     pre  pre  pre  pre  pre  pre  pre  pre
+     preb preb preb preb preb preb preb preb
+     vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  cdac

Xbsp  inp p track vdd vss  bootstrap
Xbsn  inn n track vdd vss  bootstrap

* ------------------------------------------------------------------------------
* Supplies, reference and clocks
* ------------------------------------------------------------------------------

.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param tframe = {12 * tclk}

* The first frame starts from the operating point and is not fitted. At
* 7/16 of the sample rate the next eight samples fall at eight phases
* spread around the input cycle, so they cover both level and slope.
.param fin    = {7 / 16 / tframe}
.param amp    = 0.4
.param phase  = {-2.5 / 32 * 360}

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

* bench reference, 10 ohm, 10 nF with 0.1 ohm of series resistance
Vref  vref_s   0        {vref}
Rref  vref_s   vref_pin 10
Resr  vref_pin vref_c   0.1
Cref  vref_c   vss      10n
Viref vref_pin vref     0

* comparator held in reset, as it is while the input is tracked
Vcmp  cmp_clk 0 0

* differential input, 50 ohm a side
Vip   sinp 0 sin({vcm} {amp}  {fin} 0 0 {phase})
Vin   sinn 0 sin({vcm} {-amp} {fin} 0 0 {phase})
Rip   sinp inp 50
Rin   sinn inn 50

* track high from mid-cycle 0 to the start of cycle 3, from a 50 ohm source
* through logic-sized inverters, and the array precharge with it
Vtr   trk_s 0 pulse(0 {vdd} {0.5 * tclk - 50p} 100p 100p {2.5 * tclk - 100p} {tframe})
Rtr   trk_s trk 50
XN1   trk_b trk   vss vss  sg13_lv_nmos w=1u  l=0.13u
XP1   trk_b trk   vdd vdd  sg13_lv_pmos w=2u  l=0.13u
XN2   track trk_b vss vss  sg13_lv_nmos w=2u  l=0.13u ng=2
XP2   track trk_b vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=2
XN3   pre   trk_b vss vss  sg13_lv_nmos w=4u  l=0.13u ng=4
XP3   pre   trk_b vdd vdd  sg13_lv_pmos w=8u  l=0.13u ng=4
XN4   preb  trk   vss vss  sg13_lv_nmos w=4u  l=0.13u ng=4
XP4   preb  trk   vdd vdd  sg13_lv_pmos w=8u  l=0.13u ng=4

.nodeset v(p)={vcm} v(n)={vcm}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* nine frames, to half a cycle after the last sampling instant
.control
save v(track) v(sinp) v(sinn) v(p) v(n)
let tstop = 8 * 12 / 60e6 + 3.5 / 60e6 + 1e-9
tran 0.5n $&tstop
set wr_singlescale
set wr_vecnames
wrdata {{output}} v(track) v(sinp) v(sinn) v(p) v(n)
{{draws}}
quit
.endc

.end
