* ------------------------------------------------------------------------------
* array_driver.spice     true and complement gate drive of the cdac
* ------------------------------------------------------------------------------

.subckt array_driver
+ pre7_in pre6_in pre5_in pre4_in pre3_in pre2_in pre1_in pre0_in
+ polp7_in polp6_in polp5_in polp4_in polp3_in polp2_in polp1_in polp0_in
+ poln7_in poln6_in poln5_in poln4_in poln3_in poln2_in poln1_in poln0_in
+ pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ pre7b pre6b pre5b pre4b pre3b pre2b pre1b pre0b
+ polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+ polp7b polp6b polp5b polp4b polp3b polp2b polp1b polp0b
+ poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+ poln7b poln6b poln5b poln4b poln3b poln2b poln1b poln0b
+ vdd vss

* Each polarity channel: a small input inverter (light load on the logic),
* the true output stage, and the complement stage driven by the channel
* input, so that the PMOS of each gate turns on with its NMOS. Bit 7 shares
* with a 1.35 ns time constant at slow and has 8.3 ns before its decision,
* and with the complement driven from the true output, half a ns late, it
* left 0.59 mV of its step there against 0.46 mV. Every bit takes the same
* order of edges, because the charge each gate edge couples into the plates
* and P and N is part of the bit's weight only while it scales with the bit.
*
* Output stages follow the load. A polarity line of bit k carries two TG
* NMOS gates of 0.4 um x 2^k at L 0.5 um (bit 7: about 0.8 pF) and its
* complement two PMOS gates at L 0.13 um (bit 7: about 0.2 pF). The drawn
* array adds about 0.45 pF of wire to each bit 7 line and to its
* complement. With half these widths, on an earlier cut of the array with
* 0.6 pF of wire, the complement of bit 7 fell 3 ns after its input at slow
* and the bit had not settled at its decision.
*
* A precharge line carries one NMOS gate of 0.4 um x 2^k at L 0.13 um, its
* complement one PMOS gate of the same size, and both switch 8.3 ns away
* from any other edge, so they take smaller stages.

* bit 7, precharge
XNpre7x   pre7_x   pre7_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre7x   pre7_x   pre7_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre7t   pre7     pre7_x   vss vss sg13_lv_nmos w=2u    l=0.13u
XPpre7t   pre7     pre7_x   vdd vdd sg13_lv_pmos w=4u    l=0.13u
XNpre7c   pre7b    pre7     vss vss sg13_lv_nmos w=2u    l=0.13u
XPpre7c   pre7b    pre7     vdd vdd sg13_lv_pmos w=4u    l=0.13u

* bit 6, precharge
XNpre6x   pre6_x   pre6_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre6x   pre6_x   pre6_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre6t   pre6     pre6_x   vss vss sg13_lv_nmos w=1u    l=0.13u
XPpre6t   pre6     pre6_x   vdd vdd sg13_lv_pmos w=2u    l=0.13u
XNpre6c   pre6b    pre6     vss vss sg13_lv_nmos w=1u    l=0.13u
XPpre6c   pre6b    pre6     vdd vdd sg13_lv_pmos w=2u    l=0.13u

* bit 5, precharge
XNpre5x   pre5_x   pre5_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre5x   pre5_x   pre5_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre5t   pre5     pre5_x   vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpre5t   pre5     pre5_x   vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNpre5c   pre5b    pre5     vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpre5c   pre5b    pre5     vdd vdd sg13_lv_pmos w=1u    l=0.13u

* bit 4, precharge
XNpre4x   pre4_x   pre4_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre4x   pre4_x   pre4_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre4t   pre4     pre4_x   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre4t   pre4     pre4_x   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre4c   pre4b    pre4     vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre4c   pre4b    pre4     vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 3, precharge
XNpre3x   pre3_x   pre3_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre3x   pre3_x   pre3_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre3t   pre3     pre3_x   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre3t   pre3     pre3_x   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre3c   pre3b    pre3     vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre3c   pre3b    pre3     vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 2, precharge
XNpre2x   pre2_x   pre2_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre2x   pre2_x   pre2_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre2t   pre2     pre2_x   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre2t   pre2     pre2_x   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre2c   pre2b    pre2     vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre2c   pre2b    pre2     vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 1, precharge
XNpre1x   pre1_x   pre1_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre1x   pre1_x   pre1_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre1t   pre1     pre1_x   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre1t   pre1     pre1_x   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre1c   pre1b    pre1     vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre1c   pre1b    pre1     vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 0, precharge
XNpre0x   pre0_x   pre0_in  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre0x   pre0_x   pre0_in  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre0t   pre0     pre0_x   vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre0t   pre0     pre0_x   vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpre0c   pre0b    pre0     vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpre0c   pre0b    pre0     vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 7, a to p
XNpolp7x  polp7_x  polp7_in vss vss sg13_lv_nmos w=1u    l=0.13u
XPpolp7x  polp7_x  polp7_in vdd vdd sg13_lv_pmos w=2u    l=0.13u
XNpolp7t  polp7    polp7_x  vss vss sg13_lv_nmos w=8u    l=0.13u
XPpolp7t  polp7    polp7_x  vdd vdd sg13_lv_pmos w=16u   l=0.13u
XNpolp7c  polp7b   polp7_in vss vss sg13_lv_nmos w=4u    l=0.13u
XPpolp7c  polp7b   polp7_in vdd vdd sg13_lv_pmos w=8u    l=0.13u

* bit 7, a to n
XNpoln7x  poln7_x  poln7_in vss vss sg13_lv_nmos w=1u    l=0.13u
XPpoln7x  poln7_x  poln7_in vdd vdd sg13_lv_pmos w=2u    l=0.13u
XNpoln7t  poln7    poln7_x  vss vss sg13_lv_nmos w=8u    l=0.13u
XPpoln7t  poln7    poln7_x  vdd vdd sg13_lv_pmos w=16u   l=0.13u
XNpoln7c  poln7b   poln7_in vss vss sg13_lv_nmos w=4u    l=0.13u
XPpoln7c  poln7b   poln7_in vdd vdd sg13_lv_pmos w=8u    l=0.13u

* bit 6, a to p
XNpolp6x  polp6_x  polp6_in vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpolp6x  polp6_x  polp6_in vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNpolp6t  polp6    polp6_x  vss vss sg13_lv_nmos w=4u    l=0.13u
XPpolp6t  polp6    polp6_x  vdd vdd sg13_lv_pmos w=8u    l=0.13u
XNpolp6c  polp6b   polp6_in vss vss sg13_lv_nmos w=2u    l=0.13u
XPpolp6c  polp6b   polp6_in vdd vdd sg13_lv_pmos w=4u    l=0.13u

* bit 6, a to n
XNpoln6x  poln6_x  poln6_in vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpoln6x  poln6_x  poln6_in vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNpoln6t  poln6    poln6_x  vss vss sg13_lv_nmos w=4u    l=0.13u
XPpoln6t  poln6    poln6_x  vdd vdd sg13_lv_pmos w=8u    l=0.13u
XNpoln6c  poln6b   poln6_in vss vss sg13_lv_nmos w=2u    l=0.13u
XPpoln6c  poln6b   poln6_in vdd vdd sg13_lv_pmos w=4u    l=0.13u

* bit 5, a to p
XNpolp5x  polp5_x  polp5_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp5x  polp5_x  polp5_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp5t  polp5    polp5_x  vss vss sg13_lv_nmos w=2u    l=0.13u
XPpolp5t  polp5    polp5_x  vdd vdd sg13_lv_pmos w=4u    l=0.13u
XNpolp5c  polp5b   polp5_in vss vss sg13_lv_nmos w=1u    l=0.13u
XPpolp5c  polp5b   polp5_in vdd vdd sg13_lv_pmos w=2u    l=0.13u

* bit 5, a to n
XNpoln5x  poln5_x  poln5_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln5x  poln5_x  poln5_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln5t  poln5    poln5_x  vss vss sg13_lv_nmos w=2u    l=0.13u
XPpoln5t  poln5    poln5_x  vdd vdd sg13_lv_pmos w=4u    l=0.13u
XNpoln5c  poln5b   poln5_in vss vss sg13_lv_nmos w=1u    l=0.13u
XPpoln5c  poln5b   poln5_in vdd vdd sg13_lv_pmos w=2u    l=0.13u

* bit 4, a to p
XNpolp4x  polp4_x  polp4_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp4x  polp4_x  polp4_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp4t  polp4    polp4_x  vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpolp4t  polp4    polp4_x  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNpolp4c  polp4b   polp4_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp4c  polp4b   polp4_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 4, a to n
XNpoln4x  poln4_x  poln4_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln4x  poln4_x  poln4_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln4t  poln4    poln4_x  vss vss sg13_lv_nmos w=0.5u  l=0.13u
XPpoln4t  poln4    poln4_x  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNpoln4c  poln4b   poln4_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln4c  poln4b   poln4_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 3, a to p
XNpolp3x  polp3_x  polp3_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp3x  polp3_x  polp3_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp3t  polp3    polp3_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp3t  polp3    polp3_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp3c  polp3b   polp3_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp3c  polp3b   polp3_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 3, a to n
XNpoln3x  poln3_x  poln3_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln3x  poln3_x  poln3_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln3t  poln3    poln3_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln3t  poln3    poln3_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln3c  poln3b   poln3_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln3c  poln3b   poln3_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 2, a to p
XNpolp2x  polp2_x  polp2_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp2x  polp2_x  polp2_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp2t  polp2    polp2_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp2t  polp2    polp2_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp2c  polp2b   polp2_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp2c  polp2b   polp2_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 2, a to n
XNpoln2x  poln2_x  poln2_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln2x  poln2_x  poln2_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln2t  poln2    poln2_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln2t  poln2    poln2_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln2c  poln2b   poln2_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln2c  poln2b   poln2_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 1, a to p
XNpolp1x  polp1_x  polp1_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp1x  polp1_x  polp1_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp1t  polp1    polp1_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp1t  polp1    polp1_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp1c  polp1b   polp1_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp1c  polp1b   polp1_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 1, a to n
XNpoln1x  poln1_x  poln1_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln1x  poln1_x  poln1_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln1t  poln1    poln1_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln1t  poln1    poln1_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln1c  poln1b   poln1_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln1c  poln1b   poln1_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 0, a to p
XNpolp0x  polp0_x  polp0_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp0x  polp0_x  polp0_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp0t  polp0    polp0_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp0t  polp0    polp0_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpolp0c  polp0b   polp0_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpolp0c  polp0b   polp0_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

* bit 0, a to n
XNpoln0x  poln0_x  poln0_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln0x  poln0_x  poln0_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln0t  poln0    poln0_x  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln0t  poln0    poln0_x  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u
XNpoln0c  poln0b   poln0_in vss vss sg13_lv_nmos w=0.3u  l=0.13u
XPpoln0c  poln0b   poln0_in vdd vdd sg13_lv_pmos w=0.6u  l=0.13u

.ends array_driver
