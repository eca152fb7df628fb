* ------------------------------------------------------------------------------
* adc_core.spice     analog core of the charge-sharing SAR
* ------------------------------------------------------------------------------

.subckt adc_core inp inn vref track cmp_clk
+ pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+ poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+ decision vdd vss

* sampling switches
Xbsp  inp p track vdd vss  bootstrap
Xbsn  inn n track vdd vss  bootstrap

* gate drive of the array
Xdrv  pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+     polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+     poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+     pre7_t pre6_t pre5_t pre4_t pre3_t pre2_t pre1_t pre0_t
+     pre7_c pre6_c pre5_c pre4_c pre3_c pre2_c pre1_c pre0_c
+     polp7_t polp6_t polp5_t polp4_t polp3_t polp2_t polp1_t polp0_t
+     polp7_c polp6_c polp5_c polp4_c polp3_c polp2_c polp1_c polp0_c
+     poln7_t poln6_t poln5_t poln4_t poln3_t poln2_t poln1_t poln0_t
+     poln7_c poln6_c poln5_c poln4_c poln3_c poln2_c poln1_c poln0_c
+     vdd vss array_driver

* sampling capacitors and reference array
Xdac  p n vref
+     pre7_t pre6_t pre5_t pre4_t pre3_t pre2_t pre1_t pre0_t
+     pre7_c pre6_c pre5_c pre4_c pre3_c pre2_c pre1_c pre0_c
+     polp7_t polp6_t polp5_t polp4_t polp3_t polp2_t polp1_t polp0_t
+     polp7_c polp6_c polp5_c polp4_c polp3_c polp2_c polp1_c polp0_c
+     poln7_t poln6_t poln5_t poln4_t poln3_t poln2_t poln1_t poln0_t
+     poln7_c poln6_c poln5_c poln4_c poln3_c poln2_c poln1_c poln0_c
+     vss cdac

* comparator clock buffer
XNck1 cmp_clk_b cmp_clk   vss vss  sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vdd vdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* comparator
* The clocked mode holds trim and zero low, and ready drives only its load.
Xcmp  p n clk_c decision decision_b ready vss vss vss vss vss vss vss vdd vss
+     comparator
XNrd  ready_b ready vss vss  sg13_lv_nmos w=0.74u l=0.13u
XPrd  ready_b ready vdd vdd  sg13_lv_pmos w=1.12u l=0.13u

* wire loads
Xw1   clk_c    vss cparasitic c=5f
Xw2   decision vss cparasitic c=3f
Xw3   ready    vss cparasitic c=3f

.ends adc_core
