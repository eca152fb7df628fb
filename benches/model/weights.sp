weights -- residues of the array along a forced code path, for the converter model
* ------------------------------------------------------------------------------
* weights.sp     array residues and decisions along one code path
* ------------------------------------------------------------------------------

.include {{header}}
.include {{netlist}}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* Every model deck opens with these lines in this order, and decks that need
* fewer blocks stop early. ngspice draws the kit's mismatch as it expands each
* instance, so only an equal prefix gives the comparator and the cdac the same
* draw in every deck of one sample.

* comparator with the core's clock buffer, wire loads and the logic input
Xcmp  p n clk_c decision decision_b ready trim5 trim4 trim3 trim2 trim1 trim0 zero vdd vss  comparator
XNck1 cmp_clk_b cmp_clk   vss vss  sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vdd vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
XNld  load decision vss vss  sg13_lv_nmos w=0.74u l=0.13u
XPld  load decision vdd vdd  sg13_lv_pmos w=1.12u l=0.13u
Xwck  clk_c    vss cparasitic c=5f
Xwdc  decision vss cparasitic c=3f

* sampling capacitors and reference array
Xdac  p n vref
+     pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+     pre7b pre6b pre5b pre4b pre3b pre2b pre1b pre0b
+     polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+     polp7b polp6b polp5b polp4b polp3b polp2b polp1b polp0b
+     poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+     poln7b poln6b poln5b poln4b poln3b poln2b poln1b poln0b
+     vss cdac

* sampling switches
Xbsp  inp p track vdd vss  bootstrap
Xbsn  inn n track vdd vss  bootstrap

* gate drive of the array
Xdrv  pre7_in pre6_in pre5_in pre4_in pre3_in pre2_in pre1_in pre0_in
+     polp7_in polp6_in polp5_in polp4_in polp3_in polp2_in polp1_in polp0_in
+     poln7_in poln6_in poln5_in poln4_in poln3_in poln2_in poln1_in poln0_in
+     pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+     pre7b pre6b pre5b pre4b pre3b pre2b pre1b pre0b
+     polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+     polp7b polp6b polp5b polp4b polp3b polp2b polp1b polp0b
+     poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+     poln7b poln6b poln5b poln4b poln3b poln2b poln1b poln0b
+     vdd vss array_driver

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.param code     = {{code}}
.param input    = {{input_lsb}}
.param fclk     = 60e6
.param tclk     = {1 / fclk}
.param lsb      = {1.6 * vref / 512}
.param tup      = 30n
.param tsample  = {tup + 2.5 * tclk}
.param vd       = {input * lsb}

* polarity of bit k: 1 connects plate a to n, as after a decision of 1
.param s7 = {floor(code / 256)}
.param s6 = {floor(code / 128) - 2 * floor(code / 256)}
.param s5 = {floor(code / 64) - 2 * floor(code / 128)}
.param s4 = {floor(code / 32) - 2 * floor(code / 64)}
.param s3 = {floor(code / 16) - 2 * floor(code / 32)}
.param s2 = {floor(code / 8) - 2 * floor(code / 16)}
.param s1 = {floor(code / 4) - 2 * floor(code / 8)}
.param s0 = {floor(code / 2) - 2 * floor(code / 4)}

* supplies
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

* reference: bench source, 10 ohm, 10 nF with 0.1 ohm at the pin
Vref  vref_s 0 {vref}
Rref  vref_s vref_pin 10
Resr  vref_pin vref_c 0.1
Cref  vref_c vss 10n
Viref vref_pin vref 0

* input, 50 ohm a side
Vip   sinp 0 {vcm + vd / 2}
Vin   sinn 0 {vcm - vd / 2}
Rip   sinp inp 50
Rin   sinn inn 50

* track from tup to the sampling instant
Vtrk  track  0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample} {vdd} {tsample + 100p} 0)

* precharge of bit k from tup to half a cycle before the bit connects
Vpre7 pre7_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 0.5 * tclk} {vdd} {tsample + 0.5 * tclk + 100p} 0)
Vpre6 pre6_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 1.5 * tclk} {vdd} {tsample + 1.5 * tclk + 100p} 0)
Vpre5 pre5_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 2.5 * tclk} {vdd} {tsample + 2.5 * tclk + 100p} 0)
Vpre4 pre4_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 3.5 * tclk} {vdd} {tsample + 3.5 * tclk + 100p} 0)
Vpre3 pre3_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 4.5 * tclk} {vdd} {tsample + 4.5 * tclk + 100p} 0)
Vpre2 pre2_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 5.5 * tclk} {vdd} {tsample + 5.5 * tclk + 100p} 0)
Vpre1 pre1_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 6.5 * tclk} {vdd} {tsample + 6.5 * tclk + 100p} 0)
Vpre0 pre0_in 0 pwl(0 0 {tup} 0 {tup + 100p} {vdd} {tsample + 7.5 * tclk} {vdd} {tsample + 7.5 * tclk + 100p} 0)

* bit k connects at the start of cycle 11 - k, 8 - k cycles after sampling
Vpp7  polp7_in 0 pwl(0 0 {tsample + 1 * tclk} 0 {tsample + 1 * tclk + 100p} {vdd * (1 - s7)})
Vpn7  poln7_in 0 pwl(0 0 {tsample + 1 * tclk} 0 {tsample + 1 * tclk + 100p} {vdd * s7})
Vpp6  polp6_in 0 pwl(0 0 {tsample + 2 * tclk} 0 {tsample + 2 * tclk + 100p} {vdd * (1 - s6)})
Vpn6  poln6_in 0 pwl(0 0 {tsample + 2 * tclk} 0 {tsample + 2 * tclk + 100p} {vdd * s6})
Vpp5  polp5_in 0 pwl(0 0 {tsample + 3 * tclk} 0 {tsample + 3 * tclk + 100p} {vdd * (1 - s5)})
Vpn5  poln5_in 0 pwl(0 0 {tsample + 3 * tclk} 0 {tsample + 3 * tclk + 100p} {vdd * s5})
Vpp4  polp4_in 0 pwl(0 0 {tsample + 4 * tclk} 0 {tsample + 4 * tclk + 100p} {vdd * (1 - s4)})
Vpn4  poln4_in 0 pwl(0 0 {tsample + 4 * tclk} 0 {tsample + 4 * tclk + 100p} {vdd * s4})
Vpp3  polp3_in 0 pwl(0 0 {tsample + 5 * tclk} 0 {tsample + 5 * tclk + 100p} {vdd * (1 - s3)})
Vpn3  poln3_in 0 pwl(0 0 {tsample + 5 * tclk} 0 {tsample + 5 * tclk + 100p} {vdd * s3})
Vpp2  polp2_in 0 pwl(0 0 {tsample + 6 * tclk} 0 {tsample + 6 * tclk + 100p} {vdd * (1 - s2)})
Vpn2  poln2_in 0 pwl(0 0 {tsample + 6 * tclk} 0 {tsample + 6 * tclk + 100p} {vdd * s2})
Vpp1  polp1_in 0 pwl(0 0 {tsample + 7 * tclk} 0 {tsample + 7 * tclk + 100p} {vdd * (1 - s1)})
Vpn1  poln1_in 0 pwl(0 0 {tsample + 7 * tclk} 0 {tsample + 7 * tclk + 100p} {vdd * s1})
Vpp0  polp0_in 0 pwl(0 0 {tsample + 8 * tclk} 0 {tsample + 8 * tclk + 100p} {vdd * (1 - s0)})
Vpn0  poln0_in 0 pwl(0 0 {tsample + 8 * tclk} 0 {tsample + 8 * tclk + 100p} {vdd * s0})

* comparator strobe, second half of each of the nine decision cycles
Vcmp  cmp_clk 0 pulse(0 {vdd} {tsample + 0.5 * tclk} 100p 100p {0.5 * tclk - 100p} {tclk})

.ic v(vref_pin)={vref} v(vref_c)={vref} v(vref)={vref} v(decision)=0 v(decision_b)={vdd}

* P, N, the decision and the strobe are written at every time point. The
* run stops just after its last strobe rises, once P and N have been read
* for the last decision that the model fits.
.control
save v(p) v(n) v(decision) v(cmp_clk) v(sinp) v(sinn)
let tstop = 30e-9 + (2 + {{strobes}}) / 60e6 + 0.3e-9
tran 0.5n $&tstop uic
set wr_singlescale
set wr_vecnames
wrdata {{output}} v(p) v(n) v(decision) v(cmp_clk) v(sinp) v(sinn)
{{draws}}
quit
.endc

.end
