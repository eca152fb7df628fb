* ------------------------------------------------------------------------------
* comparator.spice     StrongARM comparator with NAND SR latch
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk outp outn ready
+ trim5 trim4 trim3 trim2 trim1 trim0 zero vdd vss

* ------------------------------------------------------------------------------
* Integration
* ------------------------------------------------------------------------------

* tail switch
* Narrow on purpose. It limits the current, so the tail node stays up and the
* pair integrates in weak inversion with more gain: the regenerative pair's
* threshold mismatch reaches the input times 0.14 (0.19 with a 1 um tail,
* 0.34 in the first cut with an 8 um tail).
XMt   tail  tailg vss  vss   sg13_lv_nmos w=0.6u  l=0.13u

* input pair
* 4 x 2.5 um fingers, 100 um2 a device for 0.55 mV of offset sigma from the
* pair alone. The long L drops the threshold from 0.52 V to about 0.30 V at
* slow (tables/gm_id.csv), so the pair still conducts at 0.52 V common mode.
* Wider rather than longer: at 18 x 4 um the delay at slow was 3.4 ns with a
* 1 um tail, against 2.7 ns at 28 x 2.5 um, and the wider pair sits deeper
* in weak inversion, which cuts the regenerative pair's share.
XM1   xn   inp   tail vss   sg13_lv_nmos w=40u   l=2.5u  ng=10
XM2   xp   inn   tail vss   sg13_lv_nmos w=40u   l=2.5u  ng=10

* tail cut-off
* tailg is clk until the latch has decided, so the tail opens then, the
* pair's channel never reaches its full charge and xn, xp stop short of vss.
* It took a third off the comparator's charge a decision. A second switch in
* series with XMt did the same, but left the tail node with no operating
* point while clk was held low.
XGin  clkb  clk     vss vss   sg13_lv_nmos w=0.3u  l=0.13u
XGip  clkb  clk     vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XGn1  tailg clkb    vss vss   sg13_lv_nmos w=0.3u  l=0.13u
XGn2  tailg decided vss vss   sg13_lv_nmos w=0.3u  l=0.13u
XGp1  tailg clkb    tg  vdd   sg13_lv_pmos w=1u    l=0.13u
XGp2  tg    decided vdd vdd   sg13_lv_pmos w=1u    l=0.13u

* regenerative pair
* NMOS 0.5 x 8 um, 4 um2 for 0.4 mV at the input. At 2 x 0.13 um they put
* about 3.7 mV there, most of the first cut's 4.5 mV sigma. A longer NMOS
* (1 um) raised the PMOS share from 0.04 to 0.09 of their mismatch.
* PMOS short for speed, their mismatch reaches the input times 0.02
XM3   son  sop   xn   vss   sg13_lv_nmos w=8u    l=0.5u  ng=4
XM4   sop  son   xp   vss   sg13_lv_nmos w=8u    l=0.5u  ng=4
XM5   son  sop   vdd  vdd   sg13_lv_pmos w=2u    l=0.13u ng=2
XM6   sop  son   vdd  vdd   sg13_lv_pmos w=2u    l=0.13u ng=2

* reset to vdd while clk is low
* xn and xp are released 0.3 ns after clk at slow and 0.22 ns at fast, once
* the pair's channel has formed and drawn its charge through the reset
* switches. Drawn from the floating drains instead, it pumped xn and xp
* 0.55 V above vdd at fast with a 0.05 ns delay (L = 0.13 um in the chain),
* which forward-biases the nwell junctions.
XMd1n clkd1 clk   vss vss   sg13_lv_nmos w=0.3u  l=0.5u
XMd1p clkd1 clk   vdd vdd   sg13_lv_pmos w=0.5u  l=0.5u
XMd2n clkd  clkd1 vss vss   sg13_lv_nmos w=0.5u  l=0.5u
XMd2p clkd  clkd1 vdd vdd   sg13_lv_pmos w=1u    l=0.5u
XMr1  son   clk   vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr2  sop   clk   vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr3  xn    clkd  vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XMr4  xp    clkd  vdd vdd   sg13_lv_pmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* output buffers
* equal loads on son and sop whatever the latch holds, so the latch state
* cannot tip the next decision (it did by more than 0.5 mV at slow)
XB1n  sonb  son   vss vss   sg13_lv_nmos w=0.3u  l=0.13u
XB1p  sonb  son   vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XB2n  sopb  sop   vss vss   sg13_lv_nmos w=0.3u  l=0.13u
XB2p  sopb  sop   vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XB3n  sets  sonb  vss vss   sg13_lv_nmos w=0.6u  l=0.13u
XB3p  sets  sonb  vdd vdd   sg13_lv_pmos w=1u    l=0.13u
XB4n  rsts  sopb  vss vss   sg13_lv_nmos w=0.6u  l=0.13u
XB4p  rsts  sopb  vdd vdd   sg13_lv_pmos w=1u    l=0.13u

* SR latch, holds the decision through reset
* sets falls when inp is above inn, which raises outp
XN1a  outp  sets  na  vss   sg13_lv_nmos w=0.5u  l=0.13u
XN1b  na    outn  vss vss   sg13_lv_nmos w=0.5u  l=0.13u
XP1a  outp  sets  vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XP1b  outp  outn  vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XN2a  outn  rsts  nb  vss   sg13_lv_nmos w=0.5u  l=0.13u
XN2b  nb    outp  vss vss   sg13_lv_nmos w=0.5u  l=0.13u
XP2a  outn  rsts  vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u
XP2b  outn  outp  vdd vdd   sg13_lv_pmos w=0.5u  l=0.13u

* decided, NAND of sets and rsts
XDn1  decided sets  nd  vss sg13_lv_nmos w=0.3u  l=0.13u
XDn2  nd      rsts  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XDp1  decided sets  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u
XDp2  decided rsts  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u

* ready
* Two long stages hold ready back, so that it rises at least 0.2 ns after
* outp and outn have settled at fast, where the latch is quickest. An
* inverter more on decided left the tail node with no operating point in
* the model's sampling deck, where clk is held low.
XR1n  ready1  decided vss vss sg13_lv_nmos w=0.3u l=0.65u
XR1p  ready1  decided vdd vdd sg13_lv_pmos w=0.5u l=0.65u
XR2n  ready   ready1  vss vss sg13_lv_nmos w=0.3u l=0.65u
XR2p  ready   ready1  vdd vdd sg13_lv_pmos w=0.5u l=0.65u

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------

* Binary PMOS capacitors on son (trim5 high) or sop (trim5 low), each on
* while its control line is low. A capacitor on the latch node trims with
* less spread over the corners than one on xn and xp (1.8 against 2.0 from
* slow to fast), and a current added beside the pair, in 0.15 um devices,
* spread six times. NMOS capacitors (gate on son) trimmed the same way, but
* the model's sampling deck found no operating point with them. Each
* control line is an inverter of its trim bit whose NMOS returns to the
* side's rail, so the other side's lines stay high. Code zero leaves every
* capacitor off on both sides.
XSn   rail_p  trim5   vss vss sg13_lv_nmos w=1u    l=0.13u
XSp   rail_p  trim5   vdd vdd sg13_lv_pmos w=2u    l=0.13u

* control lines, son side
XKp4n ctp4    trim4   rail_p vss sg13_lv_nmos w=0.6u  l=0.13u
XKp4p ctp4    trim4   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKp3n ctp3    trim3   rail_p vss sg13_lv_nmos w=0.3u  l=0.13u
XKp3p ctp3    trim3   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKp2n ctp2    trim2   rail_p vss sg13_lv_nmos w=0.15u l=0.13u
XKp2p ctp2    trim2   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKp1n ctp1    trim1   rail_p vss sg13_lv_nmos w=0.15u l=0.13u
XKp1p ctp1    trim1   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKp0n ctp0    trim0   rail_p vss sg13_lv_nmos w=0.15u l=0.13u
XKp0p ctp0    trim0   vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* control lines, sop side
XKn4n ctn4    trim4   trim5 vss sg13_lv_nmos w=0.6u  l=0.13u
XKn4p ctn4    trim4   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKn3n ctn3    trim3   trim5 vss sg13_lv_nmos w=0.3u  l=0.13u
XKn3p ctn3    trim3   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKn2n ctn2    trim2   trim5 vss sg13_lv_nmos w=0.15u l=0.13u
XKn2p ctn2    trim2   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKn1n ctn1    trim1   trim5 vss sg13_lv_nmos w=0.15u l=0.13u
XKn1p ctn1    trim1   vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKn0n ctn0    trim0   trim5 vss sg13_lv_nmos w=0.15u l=0.13u
XKn0p ctn0    trim0   vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* capacitors, 0.15 x 0.13 um a unit, gate on the control line
XCp4  son     ctp4    son  vdd sg13_lv_pmos w=0.15u l=0.13u m=16
XCp3  son     ctp3    son  vdd sg13_lv_pmos w=0.15u l=0.13u m=8
XCp2  son     ctp2    son  vdd sg13_lv_pmos w=0.15u l=0.13u m=4
XCp1  son     ctp1    son  vdd sg13_lv_pmos w=0.15u l=0.13u m=2
XCp0  son     ctp0    son  vdd sg13_lv_pmos w=0.15u l=0.13u
XCn4  sop     ctn4    sop  vdd sg13_lv_pmos w=0.15u l=0.13u m=16
XCn3  sop     ctn3    sop  vdd sg13_lv_pmos w=0.15u l=0.13u m=8
XCn2  sop     ctn2    sop  vdd sg13_lv_pmos w=0.15u l=0.13u m=4
XCn1  sop     ctn1    sop  vdd sg13_lv_pmos w=0.15u l=0.13u m=2
XCn0  sop     ctn0    sop  vdd sg13_lv_pmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Input short for offset search
* ------------------------------------------------------------------------------

* Symmetric, so both inputs see the same junction. Off, its gate sits below
* both inputs, which keeps the leakage from inp to inn in the pA.
XMz   inp     zero    inn vss sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* xn, xp and the tail run along the ten fingers of the pair, about 40 um
Xw1   son   vss cparasitic c=1.5f
Xw2   sop   vss cparasitic c=1.5f
Xw3   xn    vss cparasitic c=3f
Xw4   xp    vss cparasitic c=3f
Xw5   tail  vss cparasitic c=3f

.ends comparator
