* ------------------------------------------------------------------------------
* cdac.spice     sampling capacitors and binary reference array
* ------------------------------------------------------------------------------

.subckt cdac p n vref
+ pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+ pre7b pre6b pre5b pre4b pre3b pre2b pre1b pre0b
+ polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+ polp7b polp6b polp5b polp4b polp3b polp2b polp1b polp0b
+ poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+ poln7b poln6b poln5b poln4b poln3b poln2b poln1b poln0b
+ vss

* The cell is drawn by layout/cdac.py, and every converter bench simulates
* its extraction, so this netlist carries no wire loads.
*
* Unit Cu is cap_cmim 2 x 2 um, 6.32 fF typical (area 1.5 fF/um2, edge
* 0.04 fF/um). Every unit is its own instance so that units mismatch on their
* own. Plate a is the top plate, precharged to vref while pre<k>b is low;
* plate b the bottom plate, precharged to vss while pre<k> is high. The
* logic keeps both until 8.3 ns before bit k connects, because a floating
* plate took leakage from P and N through the off NMOS polarity switches
* at fast and carried it to one side when the bit connected.
*
* XMr<k> is an off copy of the plate b precharge switch, on plate a. Once
* the bit connects, plate b leaks to vss through its precharge switch from
* whichever of P and N it joins (73 nA for bit 7 at fast, 0.6 V), and the
* copy draws the same from the other side, so the loss is common to both.
*
* Every switch of bit k is 2^(k+1) fingers of 0.2 um, so each plate sees
* junction, overlap and injected charge in exact proportion to its units.
* The kit's lv MOS subcircuit gives the drain of an even finger count
* 0.19 um2 of junction per um of width with no fixed term, and every plate
* sits on a drain. An odd count adds a fixed end area, which the first
* cut's one-finger bits 0 to 3 carried.
*   polarity gates   NMOS at L 0.5 um and PMOS at L 0.13 um, 0.4 um x 2^k
*                    each. Narrow fingers conduct less per um: at slow and
*                    0.6 V, 25.6 um in 0.2 um fingers measured 1.64 kohm
*                    (NMOS) and 3.34 kohm (PMOS) against 1.22 and 1.81 kohm
*                    in 1.6 um fingers, and bit 7 shared with a 1.5 ns time
*                    constant. At 51.2 um it settled within 0.01 mV of its
*                    final residue at the decision on the schematic; the
*                    drawn plates slow it to about 1.1 ns at slow
*   precharge        PMOS, NMOS and the leakage copy at L 0.13 um, 0.4 um x
*                    2^k each, the same finger geometry
* TG NMOS uses L 0.5 um because the kit's threshold falls with L; at slow a
* 0.13 um NMOS is off with its source at the 0.6 V common mode.

* ------------------------------------------------------------------------------
* bit 7, 128 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa7  a7  pre7b   vref vref  sg13_lv_pmos w=51.2u l=0.13u ng=256
XMb7  b7  pre7    vss  vss   sg13_lv_nmos w=51.2u l=0.13u ng=256
XMr7  a7  vss     vss  vss   sg13_lv_nmos w=51.2u l=0.13u ng=256

* polarity: a to p and b to n
XNap7 a7  polp7   p    vss   sg13_lv_nmos w=51.2u l=0.5u  ng=256
XPap7 a7  polp7b  p    vref  sg13_lv_pmos w=51.2u l=0.13u ng=256
XNbn7 b7  polp7   n    vss   sg13_lv_nmos w=51.2u l=0.5u  ng=256
XPbn7 b7  polp7b  n    vref  sg13_lv_pmos w=51.2u l=0.13u ng=256

* polarity: a to n and b to p
XNan7 a7  poln7   n    vss   sg13_lv_nmos w=51.2u l=0.5u  ng=256
XPan7 a7  poln7b  n    vref  sg13_lv_pmos w=51.2u l=0.13u ng=256
XNbp7 b7  poln7   p    vss   sg13_lv_nmos w=51.2u l=0.5u  ng=256
XPbp7 b7  poln7b  p    vref  sg13_lv_pmos w=51.2u l=0.13u ng=256

* units
XC7_0 a7 b7 cap_cmim w=2u l=2u
XC7_1 a7 b7 cap_cmim w=2u l=2u
XC7_2 a7 b7 cap_cmim w=2u l=2u
XC7_3 a7 b7 cap_cmim w=2u l=2u
XC7_4 a7 b7 cap_cmim w=2u l=2u
XC7_5 a7 b7 cap_cmim w=2u l=2u
XC7_6 a7 b7 cap_cmim w=2u l=2u
XC7_7 a7 b7 cap_cmim w=2u l=2u
XC7_8 a7 b7 cap_cmim w=2u l=2u
XC7_9 a7 b7 cap_cmim w=2u l=2u
XC7_10 a7 b7 cap_cmim w=2u l=2u
XC7_11 a7 b7 cap_cmim w=2u l=2u
XC7_12 a7 b7 cap_cmim w=2u l=2u
XC7_13 a7 b7 cap_cmim w=2u l=2u
XC7_14 a7 b7 cap_cmim w=2u l=2u
XC7_15 a7 b7 cap_cmim w=2u l=2u
XC7_16 a7 b7 cap_cmim w=2u l=2u
XC7_17 a7 b7 cap_cmim w=2u l=2u
XC7_18 a7 b7 cap_cmim w=2u l=2u
XC7_19 a7 b7 cap_cmim w=2u l=2u
XC7_20 a7 b7 cap_cmim w=2u l=2u
XC7_21 a7 b7 cap_cmim w=2u l=2u
XC7_22 a7 b7 cap_cmim w=2u l=2u
XC7_23 a7 b7 cap_cmim w=2u l=2u
XC7_24 a7 b7 cap_cmim w=2u l=2u
XC7_25 a7 b7 cap_cmim w=2u l=2u
XC7_26 a7 b7 cap_cmim w=2u l=2u
XC7_27 a7 b7 cap_cmim w=2u l=2u
XC7_28 a7 b7 cap_cmim w=2u l=2u
XC7_29 a7 b7 cap_cmim w=2u l=2u
XC7_30 a7 b7 cap_cmim w=2u l=2u
XC7_31 a7 b7 cap_cmim w=2u l=2u
XC7_32 a7 b7 cap_cmim w=2u l=2u
XC7_33 a7 b7 cap_cmim w=2u l=2u
XC7_34 a7 b7 cap_cmim w=2u l=2u
XC7_35 a7 b7 cap_cmim w=2u l=2u
XC7_36 a7 b7 cap_cmim w=2u l=2u
XC7_37 a7 b7 cap_cmim w=2u l=2u
XC7_38 a7 b7 cap_cmim w=2u l=2u
XC7_39 a7 b7 cap_cmim w=2u l=2u
XC7_40 a7 b7 cap_cmim w=2u l=2u
XC7_41 a7 b7 cap_cmim w=2u l=2u
XC7_42 a7 b7 cap_cmim w=2u l=2u
XC7_43 a7 b7 cap_cmim w=2u l=2u
XC7_44 a7 b7 cap_cmim w=2u l=2u
XC7_45 a7 b7 cap_cmim w=2u l=2u
XC7_46 a7 b7 cap_cmim w=2u l=2u
XC7_47 a7 b7 cap_cmim w=2u l=2u
XC7_48 a7 b7 cap_cmim w=2u l=2u
XC7_49 a7 b7 cap_cmim w=2u l=2u
XC7_50 a7 b7 cap_cmim w=2u l=2u
XC7_51 a7 b7 cap_cmim w=2u l=2u
XC7_52 a7 b7 cap_cmim w=2u l=2u
XC7_53 a7 b7 cap_cmim w=2u l=2u
XC7_54 a7 b7 cap_cmim w=2u l=2u
XC7_55 a7 b7 cap_cmim w=2u l=2u
XC7_56 a7 b7 cap_cmim w=2u l=2u
XC7_57 a7 b7 cap_cmim w=2u l=2u
XC7_58 a7 b7 cap_cmim w=2u l=2u
XC7_59 a7 b7 cap_cmim w=2u l=2u
XC7_60 a7 b7 cap_cmim w=2u l=2u
XC7_61 a7 b7 cap_cmim w=2u l=2u
XC7_62 a7 b7 cap_cmim w=2u l=2u
XC7_63 a7 b7 cap_cmim w=2u l=2u
XC7_64 a7 b7 cap_cmim w=2u l=2u
XC7_65 a7 b7 cap_cmim w=2u l=2u
XC7_66 a7 b7 cap_cmim w=2u l=2u
XC7_67 a7 b7 cap_cmim w=2u l=2u
XC7_68 a7 b7 cap_cmim w=2u l=2u
XC7_69 a7 b7 cap_cmim w=2u l=2u
XC7_70 a7 b7 cap_cmim w=2u l=2u
XC7_71 a7 b7 cap_cmim w=2u l=2u
XC7_72 a7 b7 cap_cmim w=2u l=2u
XC7_73 a7 b7 cap_cmim w=2u l=2u
XC7_74 a7 b7 cap_cmim w=2u l=2u
XC7_75 a7 b7 cap_cmim w=2u l=2u
XC7_76 a7 b7 cap_cmim w=2u l=2u
XC7_77 a7 b7 cap_cmim w=2u l=2u
XC7_78 a7 b7 cap_cmim w=2u l=2u
XC7_79 a7 b7 cap_cmim w=2u l=2u
XC7_80 a7 b7 cap_cmim w=2u l=2u
XC7_81 a7 b7 cap_cmim w=2u l=2u
XC7_82 a7 b7 cap_cmim w=2u l=2u
XC7_83 a7 b7 cap_cmim w=2u l=2u
XC7_84 a7 b7 cap_cmim w=2u l=2u
XC7_85 a7 b7 cap_cmim w=2u l=2u
XC7_86 a7 b7 cap_cmim w=2u l=2u
XC7_87 a7 b7 cap_cmim w=2u l=2u
XC7_88 a7 b7 cap_cmim w=2u l=2u
XC7_89 a7 b7 cap_cmim w=2u l=2u
XC7_90 a7 b7 cap_cmim w=2u l=2u
XC7_91 a7 b7 cap_cmim w=2u l=2u
XC7_92 a7 b7 cap_cmim w=2u l=2u
XC7_93 a7 b7 cap_cmim w=2u l=2u
XC7_94 a7 b7 cap_cmim w=2u l=2u
XC7_95 a7 b7 cap_cmim w=2u l=2u
XC7_96 a7 b7 cap_cmim w=2u l=2u
XC7_97 a7 b7 cap_cmim w=2u l=2u
XC7_98 a7 b7 cap_cmim w=2u l=2u
XC7_99 a7 b7 cap_cmim w=2u l=2u
XC7_100 a7 b7 cap_cmim w=2u l=2u
XC7_101 a7 b7 cap_cmim w=2u l=2u
XC7_102 a7 b7 cap_cmim w=2u l=2u
XC7_103 a7 b7 cap_cmim w=2u l=2u
XC7_104 a7 b7 cap_cmim w=2u l=2u
XC7_105 a7 b7 cap_cmim w=2u l=2u
XC7_106 a7 b7 cap_cmim w=2u l=2u
XC7_107 a7 b7 cap_cmim w=2u l=2u
XC7_108 a7 b7 cap_cmim w=2u l=2u
XC7_109 a7 b7 cap_cmim w=2u l=2u
XC7_110 a7 b7 cap_cmim w=2u l=2u
XC7_111 a7 b7 cap_cmim w=2u l=2u
XC7_112 a7 b7 cap_cmim w=2u l=2u
XC7_113 a7 b7 cap_cmim w=2u l=2u
XC7_114 a7 b7 cap_cmim w=2u l=2u
XC7_115 a7 b7 cap_cmim w=2u l=2u
XC7_116 a7 b7 cap_cmim w=2u l=2u
XC7_117 a7 b7 cap_cmim w=2u l=2u
XC7_118 a7 b7 cap_cmim w=2u l=2u
XC7_119 a7 b7 cap_cmim w=2u l=2u
XC7_120 a7 b7 cap_cmim w=2u l=2u
XC7_121 a7 b7 cap_cmim w=2u l=2u
XC7_122 a7 b7 cap_cmim w=2u l=2u
XC7_123 a7 b7 cap_cmim w=2u l=2u
XC7_124 a7 b7 cap_cmim w=2u l=2u
XC7_125 a7 b7 cap_cmim w=2u l=2u
XC7_126 a7 b7 cap_cmim w=2u l=2u
XC7_127 a7 b7 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 6, 64 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa6  a6  pre6b   vref vref  sg13_lv_pmos w=25.6u l=0.13u ng=128
XMb6  b6  pre6    vss  vss   sg13_lv_nmos w=25.6u l=0.13u ng=128
XMr6  a6  vss     vss  vss   sg13_lv_nmos w=25.6u l=0.13u ng=128

* polarity: a to p and b to n
XNap6 a6  polp6   p    vss   sg13_lv_nmos w=25.6u l=0.5u  ng=128
XPap6 a6  polp6b  p    vref  sg13_lv_pmos w=25.6u l=0.13u ng=128
XNbn6 b6  polp6   n    vss   sg13_lv_nmos w=25.6u l=0.5u  ng=128
XPbn6 b6  polp6b  n    vref  sg13_lv_pmos w=25.6u l=0.13u ng=128

* polarity: a to n and b to p
XNan6 a6  poln6   n    vss   sg13_lv_nmos w=25.6u l=0.5u  ng=128
XPan6 a6  poln6b  n    vref  sg13_lv_pmos w=25.6u l=0.13u ng=128
XNbp6 b6  poln6   p    vss   sg13_lv_nmos w=25.6u l=0.5u  ng=128
XPbp6 b6  poln6b  p    vref  sg13_lv_pmos w=25.6u l=0.13u ng=128

* units
XC6_0 a6 b6 cap_cmim w=2u l=2u
XC6_1 a6 b6 cap_cmim w=2u l=2u
XC6_2 a6 b6 cap_cmim w=2u l=2u
XC6_3 a6 b6 cap_cmim w=2u l=2u
XC6_4 a6 b6 cap_cmim w=2u l=2u
XC6_5 a6 b6 cap_cmim w=2u l=2u
XC6_6 a6 b6 cap_cmim w=2u l=2u
XC6_7 a6 b6 cap_cmim w=2u l=2u
XC6_8 a6 b6 cap_cmim w=2u l=2u
XC6_9 a6 b6 cap_cmim w=2u l=2u
XC6_10 a6 b6 cap_cmim w=2u l=2u
XC6_11 a6 b6 cap_cmim w=2u l=2u
XC6_12 a6 b6 cap_cmim w=2u l=2u
XC6_13 a6 b6 cap_cmim w=2u l=2u
XC6_14 a6 b6 cap_cmim w=2u l=2u
XC6_15 a6 b6 cap_cmim w=2u l=2u
XC6_16 a6 b6 cap_cmim w=2u l=2u
XC6_17 a6 b6 cap_cmim w=2u l=2u
XC6_18 a6 b6 cap_cmim w=2u l=2u
XC6_19 a6 b6 cap_cmim w=2u l=2u
XC6_20 a6 b6 cap_cmim w=2u l=2u
XC6_21 a6 b6 cap_cmim w=2u l=2u
XC6_22 a6 b6 cap_cmim w=2u l=2u
XC6_23 a6 b6 cap_cmim w=2u l=2u
XC6_24 a6 b6 cap_cmim w=2u l=2u
XC6_25 a6 b6 cap_cmim w=2u l=2u
XC6_26 a6 b6 cap_cmim w=2u l=2u
XC6_27 a6 b6 cap_cmim w=2u l=2u
XC6_28 a6 b6 cap_cmim w=2u l=2u
XC6_29 a6 b6 cap_cmim w=2u l=2u
XC6_30 a6 b6 cap_cmim w=2u l=2u
XC6_31 a6 b6 cap_cmim w=2u l=2u
XC6_32 a6 b6 cap_cmim w=2u l=2u
XC6_33 a6 b6 cap_cmim w=2u l=2u
XC6_34 a6 b6 cap_cmim w=2u l=2u
XC6_35 a6 b6 cap_cmim w=2u l=2u
XC6_36 a6 b6 cap_cmim w=2u l=2u
XC6_37 a6 b6 cap_cmim w=2u l=2u
XC6_38 a6 b6 cap_cmim w=2u l=2u
XC6_39 a6 b6 cap_cmim w=2u l=2u
XC6_40 a6 b6 cap_cmim w=2u l=2u
XC6_41 a6 b6 cap_cmim w=2u l=2u
XC6_42 a6 b6 cap_cmim w=2u l=2u
XC6_43 a6 b6 cap_cmim w=2u l=2u
XC6_44 a6 b6 cap_cmim w=2u l=2u
XC6_45 a6 b6 cap_cmim w=2u l=2u
XC6_46 a6 b6 cap_cmim w=2u l=2u
XC6_47 a6 b6 cap_cmim w=2u l=2u
XC6_48 a6 b6 cap_cmim w=2u l=2u
XC6_49 a6 b6 cap_cmim w=2u l=2u
XC6_50 a6 b6 cap_cmim w=2u l=2u
XC6_51 a6 b6 cap_cmim w=2u l=2u
XC6_52 a6 b6 cap_cmim w=2u l=2u
XC6_53 a6 b6 cap_cmim w=2u l=2u
XC6_54 a6 b6 cap_cmim w=2u l=2u
XC6_55 a6 b6 cap_cmim w=2u l=2u
XC6_56 a6 b6 cap_cmim w=2u l=2u
XC6_57 a6 b6 cap_cmim w=2u l=2u
XC6_58 a6 b6 cap_cmim w=2u l=2u
XC6_59 a6 b6 cap_cmim w=2u l=2u
XC6_60 a6 b6 cap_cmim w=2u l=2u
XC6_61 a6 b6 cap_cmim w=2u l=2u
XC6_62 a6 b6 cap_cmim w=2u l=2u
XC6_63 a6 b6 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 5, 32 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa5  a5  pre5b   vref vref  sg13_lv_pmos w=12.8u l=0.13u ng=64
XMb5  b5  pre5    vss  vss   sg13_lv_nmos w=12.8u l=0.13u ng=64
XMr5  a5  vss     vss  vss   sg13_lv_nmos w=12.8u l=0.13u ng=64

* polarity: a to p and b to n
XNap5 a5  polp5   p    vss   sg13_lv_nmos w=12.8u l=0.5u  ng=64
XPap5 a5  polp5b  p    vref  sg13_lv_pmos w=12.8u l=0.13u ng=64
XNbn5 b5  polp5   n    vss   sg13_lv_nmos w=12.8u l=0.5u  ng=64
XPbn5 b5  polp5b  n    vref  sg13_lv_pmos w=12.8u l=0.13u ng=64

* polarity: a to n and b to p
XNan5 a5  poln5   n    vss   sg13_lv_nmos w=12.8u l=0.5u  ng=64
XPan5 a5  poln5b  n    vref  sg13_lv_pmos w=12.8u l=0.13u ng=64
XNbp5 b5  poln5   p    vss   sg13_lv_nmos w=12.8u l=0.5u  ng=64
XPbp5 b5  poln5b  p    vref  sg13_lv_pmos w=12.8u l=0.13u ng=64

* units
XC5_0 a5 b5 cap_cmim w=2u l=2u
XC5_1 a5 b5 cap_cmim w=2u l=2u
XC5_2 a5 b5 cap_cmim w=2u l=2u
XC5_3 a5 b5 cap_cmim w=2u l=2u
XC5_4 a5 b5 cap_cmim w=2u l=2u
XC5_5 a5 b5 cap_cmim w=2u l=2u
XC5_6 a5 b5 cap_cmim w=2u l=2u
XC5_7 a5 b5 cap_cmim w=2u l=2u
XC5_8 a5 b5 cap_cmim w=2u l=2u
XC5_9 a5 b5 cap_cmim w=2u l=2u
XC5_10 a5 b5 cap_cmim w=2u l=2u
XC5_11 a5 b5 cap_cmim w=2u l=2u
XC5_12 a5 b5 cap_cmim w=2u l=2u
XC5_13 a5 b5 cap_cmim w=2u l=2u
XC5_14 a5 b5 cap_cmim w=2u l=2u
XC5_15 a5 b5 cap_cmim w=2u l=2u
XC5_16 a5 b5 cap_cmim w=2u l=2u
XC5_17 a5 b5 cap_cmim w=2u l=2u
XC5_18 a5 b5 cap_cmim w=2u l=2u
XC5_19 a5 b5 cap_cmim w=2u l=2u
XC5_20 a5 b5 cap_cmim w=2u l=2u
XC5_21 a5 b5 cap_cmim w=2u l=2u
XC5_22 a5 b5 cap_cmim w=2u l=2u
XC5_23 a5 b5 cap_cmim w=2u l=2u
XC5_24 a5 b5 cap_cmim w=2u l=2u
XC5_25 a5 b5 cap_cmim w=2u l=2u
XC5_26 a5 b5 cap_cmim w=2u l=2u
XC5_27 a5 b5 cap_cmim w=2u l=2u
XC5_28 a5 b5 cap_cmim w=2u l=2u
XC5_29 a5 b5 cap_cmim w=2u l=2u
XC5_30 a5 b5 cap_cmim w=2u l=2u
XC5_31 a5 b5 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 4, 16 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa4  a4  pre4b   vref vref  sg13_lv_pmos w=6.4u l=0.13u ng=32
XMb4  b4  pre4    vss  vss   sg13_lv_nmos w=6.4u l=0.13u ng=32
XMr4  a4  vss     vss  vss   sg13_lv_nmos w=6.4u l=0.13u ng=32

* polarity: a to p and b to n
XNap4 a4  polp4   p    vss   sg13_lv_nmos w=6.4u l=0.5u  ng=32
XPap4 a4  polp4b  p    vref  sg13_lv_pmos w=6.4u l=0.13u ng=32
XNbn4 b4  polp4   n    vss   sg13_lv_nmos w=6.4u l=0.5u  ng=32
XPbn4 b4  polp4b  n    vref  sg13_lv_pmos w=6.4u l=0.13u ng=32

* polarity: a to n and b to p
XNan4 a4  poln4   n    vss   sg13_lv_nmos w=6.4u l=0.5u  ng=32
XPan4 a4  poln4b  n    vref  sg13_lv_pmos w=6.4u l=0.13u ng=32
XNbp4 b4  poln4   p    vss   sg13_lv_nmos w=6.4u l=0.5u  ng=32
XPbp4 b4  poln4b  p    vref  sg13_lv_pmos w=6.4u l=0.13u ng=32

* units
XC4_0 a4 b4 cap_cmim w=2u l=2u
XC4_1 a4 b4 cap_cmim w=2u l=2u
XC4_2 a4 b4 cap_cmim w=2u l=2u
XC4_3 a4 b4 cap_cmim w=2u l=2u
XC4_4 a4 b4 cap_cmim w=2u l=2u
XC4_5 a4 b4 cap_cmim w=2u l=2u
XC4_6 a4 b4 cap_cmim w=2u l=2u
XC4_7 a4 b4 cap_cmim w=2u l=2u
XC4_8 a4 b4 cap_cmim w=2u l=2u
XC4_9 a4 b4 cap_cmim w=2u l=2u
XC4_10 a4 b4 cap_cmim w=2u l=2u
XC4_11 a4 b4 cap_cmim w=2u l=2u
XC4_12 a4 b4 cap_cmim w=2u l=2u
XC4_13 a4 b4 cap_cmim w=2u l=2u
XC4_14 a4 b4 cap_cmim w=2u l=2u
XC4_15 a4 b4 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 3, 8 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa3  a3  pre3b   vref vref  sg13_lv_pmos w=3.2u l=0.13u ng=16
XMb3  b3  pre3    vss  vss   sg13_lv_nmos w=3.2u l=0.13u ng=16
XMr3  a3  vss     vss  vss   sg13_lv_nmos w=3.2u l=0.13u ng=16

* polarity: a to p and b to n
XNap3 a3  polp3   p    vss   sg13_lv_nmos w=3.2u l=0.5u  ng=16
XPap3 a3  polp3b  p    vref  sg13_lv_pmos w=3.2u l=0.13u ng=16
XNbn3 b3  polp3   n    vss   sg13_lv_nmos w=3.2u l=0.5u  ng=16
XPbn3 b3  polp3b  n    vref  sg13_lv_pmos w=3.2u l=0.13u ng=16

* polarity: a to n and b to p
XNan3 a3  poln3   n    vss   sg13_lv_nmos w=3.2u l=0.5u  ng=16
XPan3 a3  poln3b  n    vref  sg13_lv_pmos w=3.2u l=0.13u ng=16
XNbp3 b3  poln3   p    vss   sg13_lv_nmos w=3.2u l=0.5u  ng=16
XPbp3 b3  poln3b  p    vref  sg13_lv_pmos w=3.2u l=0.13u ng=16

* units
XC3_0 a3 b3 cap_cmim w=2u l=2u
XC3_1 a3 b3 cap_cmim w=2u l=2u
XC3_2 a3 b3 cap_cmim w=2u l=2u
XC3_3 a3 b3 cap_cmim w=2u l=2u
XC3_4 a3 b3 cap_cmim w=2u l=2u
XC3_5 a3 b3 cap_cmim w=2u l=2u
XC3_6 a3 b3 cap_cmim w=2u l=2u
XC3_7 a3 b3 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 2, 4 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa2  a2  pre2b   vref vref  sg13_lv_pmos w=1.6u l=0.13u ng=8
XMb2  b2  pre2    vss  vss   sg13_lv_nmos w=1.6u l=0.13u ng=8
XMr2  a2  vss     vss  vss   sg13_lv_nmos w=1.6u l=0.13u ng=8

* polarity: a to p and b to n
XNap2 a2  polp2   p    vss   sg13_lv_nmos w=1.6u l=0.5u  ng=8
XPap2 a2  polp2b  p    vref  sg13_lv_pmos w=1.6u l=0.13u ng=8
XNbn2 b2  polp2   n    vss   sg13_lv_nmos w=1.6u l=0.5u  ng=8
XPbn2 b2  polp2b  n    vref  sg13_lv_pmos w=1.6u l=0.13u ng=8

* polarity: a to n and b to p
XNan2 a2  poln2   n    vss   sg13_lv_nmos w=1.6u l=0.5u  ng=8
XPan2 a2  poln2b  n    vref  sg13_lv_pmos w=1.6u l=0.13u ng=8
XNbp2 b2  poln2   p    vss   sg13_lv_nmos w=1.6u l=0.5u  ng=8
XPbp2 b2  poln2b  p    vref  sg13_lv_pmos w=1.6u l=0.13u ng=8

* units
XC2_0 a2 b2 cap_cmim w=2u l=2u
XC2_1 a2 b2 cap_cmim w=2u l=2u
XC2_2 a2 b2 cap_cmim w=2u l=2u
XC2_3 a2 b2 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 1, 2 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa1  a1  pre1b   vref vref  sg13_lv_pmos w=0.8u l=0.13u ng=4
XMb1  b1  pre1    vss  vss   sg13_lv_nmos w=0.8u l=0.13u ng=4
XMr1  a1  vss     vss  vss   sg13_lv_nmos w=0.8u l=0.13u ng=4

* polarity: a to p and b to n
XNap1 a1  polp1   p    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=4
XPap1 a1  polp1b  p    vref  sg13_lv_pmos w=0.8u l=0.13u ng=4
XNbn1 b1  polp1   n    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=4
XPbn1 b1  polp1b  n    vref  sg13_lv_pmos w=0.8u l=0.13u ng=4

* polarity: a to n and b to p
XNan1 a1  poln1   n    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=4
XPan1 a1  poln1b  n    vref  sg13_lv_pmos w=0.8u l=0.13u ng=4
XNbp1 b1  poln1   p    vss   sg13_lv_nmos w=0.8u l=0.5u  ng=4
XPbp1 b1  poln1b  p    vref  sg13_lv_pmos w=0.8u l=0.13u ng=4

* units
XC1_0 a1 b1 cap_cmim w=2u l=2u
XC1_1 a1 b1 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* bit 0, 1 Cu
* ------------------------------------------------------------------------------

* precharge, and the leakage copy
XMa0  a0  pre0b   vref vref  sg13_lv_pmos w=0.4u l=0.13u ng=2
XMb0  b0  pre0    vss  vss   sg13_lv_nmos w=0.4u l=0.13u ng=2
XMr0  a0  vss     vss  vss   sg13_lv_nmos w=0.4u l=0.13u ng=2

* polarity: a to p and b to n
XNap0 a0  polp0   p    vss   sg13_lv_nmos w=0.4u l=0.5u  ng=2
XPap0 a0  polp0b  p    vref  sg13_lv_pmos w=0.4u l=0.13u ng=2
XNbn0 b0  polp0   n    vss   sg13_lv_nmos w=0.4u l=0.5u  ng=2
XPbn0 b0  polp0b  n    vref  sg13_lv_pmos w=0.4u l=0.13u ng=2

* polarity: a to n and b to p
XNan0 a0  poln0   n    vss   sg13_lv_nmos w=0.4u l=0.5u  ng=2
XPan0 a0  poln0b  n    vref  sg13_lv_pmos w=0.4u l=0.13u ng=2
XNbp0 b0  poln0   p    vss   sg13_lv_nmos w=0.4u l=0.5u  ng=2
XPbp0 b0  poln0b  p    vref  sg13_lv_pmos w=0.4u l=0.13u ng=2

* units
XC0_0 a0 b0 cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* sampling capacitors
* ------------------------------------------------------------------------------

* 40 units of 8 x 8 um (15.39 Cu each) and 44 trim units of 2 x 2 um a side,
* 659.6 Cu. The trim count sets the full scale at typical on the extracted
* array, about 0.1 % a unit. The comparator's 100 um2 input pair adds its
* gate charge to the sampled charge, and with it 56 units gave -1.74 % at
* typical in the converter's dc8 bench, against -0.53 % with the 45 um2 pair.

XCsp0 p vss cap_cmim w=8u l=8u
XCsp1 p vss cap_cmim w=8u l=8u
XCsp2 p vss cap_cmim w=8u l=8u
XCsp3 p vss cap_cmim w=8u l=8u
XCsp4 p vss cap_cmim w=8u l=8u
XCsp5 p vss cap_cmim w=8u l=8u
XCsp6 p vss cap_cmim w=8u l=8u
XCsp7 p vss cap_cmim w=8u l=8u
XCsp8 p vss cap_cmim w=8u l=8u
XCsp9 p vss cap_cmim w=8u l=8u
XCsp10 p vss cap_cmim w=8u l=8u
XCsp11 p vss cap_cmim w=8u l=8u
XCsp12 p vss cap_cmim w=8u l=8u
XCsp13 p vss cap_cmim w=8u l=8u
XCsp14 p vss cap_cmim w=8u l=8u
XCsp15 p vss cap_cmim w=8u l=8u
XCsp16 p vss cap_cmim w=8u l=8u
XCsp17 p vss cap_cmim w=8u l=8u
XCsp18 p vss cap_cmim w=8u l=8u
XCsp19 p vss cap_cmim w=8u l=8u
XCsp20 p vss cap_cmim w=8u l=8u
XCsp21 p vss cap_cmim w=8u l=8u
XCsp22 p vss cap_cmim w=8u l=8u
XCsp23 p vss cap_cmim w=8u l=8u
XCsp24 p vss cap_cmim w=8u l=8u
XCsp25 p vss cap_cmim w=8u l=8u
XCsp26 p vss cap_cmim w=8u l=8u
XCsp27 p vss cap_cmim w=8u l=8u
XCsp28 p vss cap_cmim w=8u l=8u
XCsp29 p vss cap_cmim w=8u l=8u
XCsp30 p vss cap_cmim w=8u l=8u
XCsp31 p vss cap_cmim w=8u l=8u
XCsp32 p vss cap_cmim w=8u l=8u
XCsp33 p vss cap_cmim w=8u l=8u
XCsp34 p vss cap_cmim w=8u l=8u
XCsp35 p vss cap_cmim w=8u l=8u
XCsp36 p vss cap_cmim w=8u l=8u
XCsp37 p vss cap_cmim w=8u l=8u
XCsp38 p vss cap_cmim w=8u l=8u
XCsp39 p vss cap_cmim w=8u l=8u
XCtp0 p vss cap_cmim w=2u l=2u
XCtp1 p vss cap_cmim w=2u l=2u
XCtp2 p vss cap_cmim w=2u l=2u
XCtp3 p vss cap_cmim w=2u l=2u
XCtp4 p vss cap_cmim w=2u l=2u
XCtp5 p vss cap_cmim w=2u l=2u
XCtp6 p vss cap_cmim w=2u l=2u
XCtp7 p vss cap_cmim w=2u l=2u
XCtp8 p vss cap_cmim w=2u l=2u
XCtp9 p vss cap_cmim w=2u l=2u
XCtp10 p vss cap_cmim w=2u l=2u
XCtp11 p vss cap_cmim w=2u l=2u
XCtp12 p vss cap_cmim w=2u l=2u
XCtp13 p vss cap_cmim w=2u l=2u
XCtp14 p vss cap_cmim w=2u l=2u
XCtp15 p vss cap_cmim w=2u l=2u
XCtp16 p vss cap_cmim w=2u l=2u
XCtp17 p vss cap_cmim w=2u l=2u
XCtp18 p vss cap_cmim w=2u l=2u
XCtp19 p vss cap_cmim w=2u l=2u
XCtp20 p vss cap_cmim w=2u l=2u
XCtp21 p vss cap_cmim w=2u l=2u
XCtp22 p vss cap_cmim w=2u l=2u
XCtp23 p vss cap_cmim w=2u l=2u
XCtp24 p vss cap_cmim w=2u l=2u
XCtp25 p vss cap_cmim w=2u l=2u
XCtp26 p vss cap_cmim w=2u l=2u
XCtp27 p vss cap_cmim w=2u l=2u
XCtp28 p vss cap_cmim w=2u l=2u
XCtp29 p vss cap_cmim w=2u l=2u
XCtp30 p vss cap_cmim w=2u l=2u
XCtp31 p vss cap_cmim w=2u l=2u
XCtp32 p vss cap_cmim w=2u l=2u
XCtp33 p vss cap_cmim w=2u l=2u
XCtp34 p vss cap_cmim w=2u l=2u
XCtp35 p vss cap_cmim w=2u l=2u
XCtp36 p vss cap_cmim w=2u l=2u
XCtp37 p vss cap_cmim w=2u l=2u
XCtp38 p vss cap_cmim w=2u l=2u
XCtp39 p vss cap_cmim w=2u l=2u
XCtp40 p vss cap_cmim w=2u l=2u
XCtp41 p vss cap_cmim w=2u l=2u
XCtp42 p vss cap_cmim w=2u l=2u
XCtp43 p vss cap_cmim w=2u l=2u

XCsn0 n vss cap_cmim w=8u l=8u
XCsn1 n vss cap_cmim w=8u l=8u
XCsn2 n vss cap_cmim w=8u l=8u
XCsn3 n vss cap_cmim w=8u l=8u
XCsn4 n vss cap_cmim w=8u l=8u
XCsn5 n vss cap_cmim w=8u l=8u
XCsn6 n vss cap_cmim w=8u l=8u
XCsn7 n vss cap_cmim w=8u l=8u
XCsn8 n vss cap_cmim w=8u l=8u
XCsn9 n vss cap_cmim w=8u l=8u
XCsn10 n vss cap_cmim w=8u l=8u
XCsn11 n vss cap_cmim w=8u l=8u
XCsn12 n vss cap_cmim w=8u l=8u
XCsn13 n vss cap_cmim w=8u l=8u
XCsn14 n vss cap_cmim w=8u l=8u
XCsn15 n vss cap_cmim w=8u l=8u
XCsn16 n vss cap_cmim w=8u l=8u
XCsn17 n vss cap_cmim w=8u l=8u
XCsn18 n vss cap_cmim w=8u l=8u
XCsn19 n vss cap_cmim w=8u l=8u
XCsn20 n vss cap_cmim w=8u l=8u
XCsn21 n vss cap_cmim w=8u l=8u
XCsn22 n vss cap_cmim w=8u l=8u
XCsn23 n vss cap_cmim w=8u l=8u
XCsn24 n vss cap_cmim w=8u l=8u
XCsn25 n vss cap_cmim w=8u l=8u
XCsn26 n vss cap_cmim w=8u l=8u
XCsn27 n vss cap_cmim w=8u l=8u
XCsn28 n vss cap_cmim w=8u l=8u
XCsn29 n vss cap_cmim w=8u l=8u
XCsn30 n vss cap_cmim w=8u l=8u
XCsn31 n vss cap_cmim w=8u l=8u
XCsn32 n vss cap_cmim w=8u l=8u
XCsn33 n vss cap_cmim w=8u l=8u
XCsn34 n vss cap_cmim w=8u l=8u
XCsn35 n vss cap_cmim w=8u l=8u
XCsn36 n vss cap_cmim w=8u l=8u
XCsn37 n vss cap_cmim w=8u l=8u
XCsn38 n vss cap_cmim w=8u l=8u
XCsn39 n vss cap_cmim w=8u l=8u
XCtn0 n vss cap_cmim w=2u l=2u
XCtn1 n vss cap_cmim w=2u l=2u
XCtn2 n vss cap_cmim w=2u l=2u
XCtn3 n vss cap_cmim w=2u l=2u
XCtn4 n vss cap_cmim w=2u l=2u
XCtn5 n vss cap_cmim w=2u l=2u
XCtn6 n vss cap_cmim w=2u l=2u
XCtn7 n vss cap_cmim w=2u l=2u
XCtn8 n vss cap_cmim w=2u l=2u
XCtn9 n vss cap_cmim w=2u l=2u
XCtn10 n vss cap_cmim w=2u l=2u
XCtn11 n vss cap_cmim w=2u l=2u
XCtn12 n vss cap_cmim w=2u l=2u
XCtn13 n vss cap_cmim w=2u l=2u
XCtn14 n vss cap_cmim w=2u l=2u
XCtn15 n vss cap_cmim w=2u l=2u
XCtn16 n vss cap_cmim w=2u l=2u
XCtn17 n vss cap_cmim w=2u l=2u
XCtn18 n vss cap_cmim w=2u l=2u
XCtn19 n vss cap_cmim w=2u l=2u
XCtn20 n vss cap_cmim w=2u l=2u
XCtn21 n vss cap_cmim w=2u l=2u
XCtn22 n vss cap_cmim w=2u l=2u
XCtn23 n vss cap_cmim w=2u l=2u
XCtn24 n vss cap_cmim w=2u l=2u
XCtn25 n vss cap_cmim w=2u l=2u
XCtn26 n vss cap_cmim w=2u l=2u
XCtn27 n vss cap_cmim w=2u l=2u
XCtn28 n vss cap_cmim w=2u l=2u
XCtn29 n vss cap_cmim w=2u l=2u
XCtn30 n vss cap_cmim w=2u l=2u
XCtn31 n vss cap_cmim w=2u l=2u
XCtn32 n vss cap_cmim w=2u l=2u
XCtn33 n vss cap_cmim w=2u l=2u
XCtn34 n vss cap_cmim w=2u l=2u
XCtn35 n vss cap_cmim w=2u l=2u
XCtn36 n vss cap_cmim w=2u l=2u
XCtn37 n vss cap_cmim w=2u l=2u
XCtn38 n vss cap_cmim w=2u l=2u
XCtn39 n vss cap_cmim w=2u l=2u
XCtn40 n vss cap_cmim w=2u l=2u
XCtn41 n vss cap_cmim w=2u l=2u
XCtn42 n vss cap_cmim w=2u l=2u
XCtn43 n vss cap_cmim w=2u l=2u

* dummy ring around each Cs block, both plates on vss
XCd0 vss vss cap_cmim w=8u l=8u
XCd1 vss vss cap_cmim w=8u l=8u
XCd2 vss vss cap_cmim w=8u l=8u
XCd3 vss vss cap_cmim w=8u l=8u
XCd4 vss vss cap_cmim w=8u l=8u
XCd5 vss vss cap_cmim w=8u l=8u
XCd6 vss vss cap_cmim w=8u l=8u
XCd7 vss vss cap_cmim w=8u l=8u
XCd8 vss vss cap_cmim w=8u l=8u
XCd9 vss vss cap_cmim w=8u l=8u
XCd10 vss vss cap_cmim w=8u l=8u
XCd11 vss vss cap_cmim w=8u l=8u
XCd12 vss vss cap_cmim w=8u l=8u
XCd13 vss vss cap_cmim w=8u l=8u
XCd14 vss vss cap_cmim w=8u l=8u
XCd15 vss vss cap_cmim w=8u l=8u
XCd16 vss vss cap_cmim w=8u l=8u
XCd17 vss vss cap_cmim w=8u l=8u
XCd18 vss vss cap_cmim w=8u l=8u
XCd19 vss vss cap_cmim w=8u l=8u
XCd20 vss vss cap_cmim w=8u l=8u
XCd21 vss vss cap_cmim w=8u l=8u
XCd22 vss vss cap_cmim w=8u l=8u
XCd23 vss vss cap_cmim w=8u l=8u
XCd24 vss vss cap_cmim w=8u l=8u
XCd25 vss vss cap_cmim w=8u l=8u
XCd26 vss vss cap_cmim w=8u l=8u
XCd27 vss vss cap_cmim w=8u l=8u
XCd28 vss vss cap_cmim w=8u l=8u
XCd29 vss vss cap_cmim w=8u l=8u
XCd30 vss vss cap_cmim w=8u l=8u
XCd31 vss vss cap_cmim w=8u l=8u
XCd32 vss vss cap_cmim w=8u l=8u
XCd33 vss vss cap_cmim w=8u l=8u
XCd34 vss vss cap_cmim w=8u l=8u
XCd35 vss vss cap_cmim w=8u l=8u
XCd36 vss vss cap_cmim w=8u l=8u
XCd37 vss vss cap_cmim w=8u l=8u
XCd38 vss vss cap_cmim w=8u l=8u
XCd39 vss vss cap_cmim w=8u l=8u
XCd40 vss vss cap_cmim w=8u l=8u
XCd41 vss vss cap_cmim w=8u l=8u
XCd42 vss vss cap_cmim w=8u l=8u
XCd43 vss vss cap_cmim w=8u l=8u
XCd44 vss vss cap_cmim w=8u l=8u
XCd45 vss vss cap_cmim w=8u l=8u
XCd46 vss vss cap_cmim w=8u l=8u
XCd47 vss vss cap_cmim w=8u l=8u
XCd48 vss vss cap_cmim w=8u l=8u
XCd49 vss vss cap_cmim w=8u l=8u
XCd50 vss vss cap_cmim w=8u l=8u
XCd51 vss vss cap_cmim w=8u l=8u
XCd52 vss vss cap_cmim w=8u l=8u
XCd53 vss vss cap_cmim w=8u l=8u
XCd54 vss vss cap_cmim w=8u l=8u
XCd55 vss vss cap_cmim w=8u l=8u
XCd56 vss vss cap_cmim w=8u l=8u
XCd57 vss vss cap_cmim w=8u l=8u
XCd58 vss vss cap_cmim w=8u l=8u
XCd59 vss vss cap_cmim w=8u l=8u
XCd60 vss vss cap_cmim w=8u l=8u
XCd61 vss vss cap_cmim w=8u l=8u
XCd62 vss vss cap_cmim w=8u l=8u
XCd63 vss vss cap_cmim w=8u l=8u

.ends cdac
