* ------------------------------------------------------------------------------
* comparator.spice     StrongARM comparator with NAND SR latch
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk outp outn vdd vss

* tail switch
* wide so the pair sees most of the supply when clk rises
XMt   tail clk vss vss   sg13_lv_nmos w=8u    l=0.13u ng=4

* input pair
* 2.5 x 12 um a device: 30 um2 for about 1 mV offset sigma by area, not yet
* measured in a mismatch run. The long L drops the threshold from 0.52 V to
* about 0.30 V at slow (tables/gm_id.csv), so the pair still conducts at
* 0.52 V common mode with gm/ID near 12
XM1   xn inp tail vss    sg13_lv_nmos w=12u   l=2.5u  ng=4
XM2   xp inn tail vss    sg13_lv_nmos w=12u   l=2.5u  ng=4

* regenerative pair
XM3   son sop xn vss     sg13_lv_nmos w=2u    l=0.13u ng=2
XM4   sop son xp vss     sg13_lv_nmos w=2u    l=0.13u ng=2
XM5   son sop vdd vdd    sg13_lv_pmos w=2u    l=0.13u ng=2
XM6   sop son vdd vdd    sg13_lv_pmos w=2u    l=0.13u ng=2

* reset to vdd while clk is low
* xn and xp are released about 0.1 ns after the tail turns on. The pair's
* channel (30 um2 a device) then draws its charge through the reset
* switches; released with the tail, it drew it from the floating drains
* and pumped xn and xp to 1.8 V at slow, past the nwell junctions.
XMd1n clkd1 clk   vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd1p clkd1 clk   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMd2n clkd  clkd1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd2p clkd  clkd1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMr1  son clk  vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr2  sop clk  vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr3  xn  clkd vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr4  xp  clkd vdd vdd   sg13_lv_pmos w=1u    l=0.13u

* output buffers
* equal loads on son and sop whatever the latch holds, so the latch state
* cannot tip the next decision (it did by more than 0.5 mV at slow)
XB1n  sonb son  vss vss  sg13_lv_nmos w=0.3u  l=0.13u
XB1p  sonb son  vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u
XB2n  sopb sop  vss vss  sg13_lv_nmos w=0.3u  l=0.13u
XB2p  sopb sop  vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u
XB3n  sets sonb vss vss  sg13_lv_nmos w=0.6u  l=0.13u
XB3p  sets sonb vdd vdd  sg13_lv_pmos w=1u    l=0.13u
XB4n  rsts sopb vss vss  sg13_lv_nmos w=0.6u  l=0.13u
XB4p  rsts sopb vdd vdd  sg13_lv_pmos w=1u    l=0.13u

* SR latch, holds the decision through reset
* sets falls when inp is above inn, which raises outp
XN1a  outp sets na vss   sg13_lv_nmos w=0.5u  l=0.13u
XN1b  na   outn vss vss  sg13_lv_nmos w=0.5u  l=0.13u
XP1a  outp sets vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u
XP1b  outp outn vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u
XN2a  outn rsts nb vss   sg13_lv_nmos w=0.5u  l=0.13u
XN2b  nb   outp vss vss  sg13_lv_nmos w=0.5u  l=0.13u
XP2a  outn rsts vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u
XP2b  outn outp vdd vdd  sg13_lv_pmos w=0.5u  l=0.13u

* wire loads
Xw1   son vss cparasitic c=1f
Xw2   sop vss cparasitic c=1f
Xw3   xn  vss cparasitic c=0.5f
Xw4   xp  vss cparasitic c=0.5f

.ends comparator
