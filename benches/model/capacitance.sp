capacitance -- MIM capacitance of the cdac as simulated, for the converter model
* ------------------------------------------------------------------------------
* capacitance.sp     cap_cmim values of the cdac at this corner and sample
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
+     vdd vdd vdd vdd vdd vdd vdd vdd
+     vss vss vss vss vss vss vss vss
+     vss vss vss vss vss vss vss vss
+     vdd vdd vdd vdd vdd vdd vdd vdd
+     vss vss vss vss vss vss vss vss
+     vdd vdd vdd vdd vdd vdd vdd vdd
+     vss cdac

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Vdd   vdd     0 {vdd}
Vss   vss     0 0

* comparator trim and zero held low
Vtrim5  trim5 vss 0
Vtrim4  trim4 vss 0
Vtrim3  trim3 vss 0
Vtrim2  trim2 vss 0
Vtrim1  trim1 vss 0
Vtrim0  trim0 vss 0
Vzero   zero  vss 0
Vref  vref    0 {vref}
Vp    p       0 {vcm}
Vn    n       0 {vcm}
Vcmp  cmp_clk 0 0

* A capacitor's value is set up with the circuit, so a two-point transient
* from the initial conditions is all that is run. The draws printed below
* hold every cap_cmim of the cdac.
.control
tran 1p 2p uic
{{draws}}
quit
.endc

.end
