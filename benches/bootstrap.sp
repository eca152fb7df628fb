bootstrap -- device voltages, sampled error and supply current of the sampling switches
* ------------------------------------------------------------------------------
* bootstrap.sp     sampling switch pair on the cdac, near-Nyquist sine
* ------------------------------------------------------------------------------

* post takes every MOS device of the simulated bootstrap cell and prints its
* largest gate-source, gate-drain and drain-source voltage and its most
* forward-biased junction. The rating is the thin-oxide one of the SG13G2
* Process Specification, sections 2.1 (NMOS) and 2.2 (PMOS): |VGS| at most
* 1.65 V.

.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param tframe = {12 * tclk}
.param frames = 7
.param tstop  = {frames * tframe}

* 9/20 of the sample rate (2.25 MHz) at full scale. Each frame moves the
* input 18 degrees back against the last, with the sides swapped, so the
* track falls of frames 1 to 6 meet one side of the pair at 95, 77, 59, 41,
* 23 and 5 degrees and the other 180 degrees on. That covers both peaks,
* with the input still rising into the high one, and the steepest slope.
* Frame 0 starts from the operating point.
.param fin    = {9 / 20 / tframe}
.param amp    = 0.4
.param phase  = {95 - 360 * fin * (tframe + 3 * tclk)}

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

* the switch pair alone on vddb
Vdd   vdd  0 {vdd}
Vddb  vddb 0 {vdd}
Vss   vss  0 0

* bench reference, 10 ohm, 10 nF with 0.1 ohm of series resistance
Vref  vref_s   0        {vref}
Rref  vref_s   vref_pin 10
Resr  vref_pin vref_c   0.1
Cref  vref_c   vss      10n
Viref vref_pin vref     0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* differential input, 50 ohm a side
Vip   sinp 0 sin({vcm} {amp}  {fin} 0 0 {phase})
Vin   sinn 0 sin({vcm} {-amp} {fin} 0 0 {phase})
Rip   sinp inp 50
Rin   sinn inn 50

* track high from mid-cycle 0 to the start of cycle 3, from a 50 ohm source
* through logic-sized inverters
Vtr   trk_s 0 pulse(0 {vdd} {0.5 * tclk - 50p} 100p 100p {2.5 * tclk - 100p} {tframe})
Rtr   trk_s trk 50
XN1   trk_b trk   vss vss  sg13_lv_nmos w=1u  l=0.13u
XP1   trk_b trk   vdd vdd  sg13_lv_pmos w=2u  l=0.13u
XN2   track trk_b vss vss  sg13_lv_nmos w=2u  l=0.13u ng=2
XP2   track trk_b vdd vdd  sg13_lv_pmos w=4u  l=0.13u ng=2

* array precharge follows track, polarity switches stay open
XN3   pre   trk_b vss vss  sg13_lv_nmos w=4u  l=0.13u ng=4
XP3   pre   trk_b vdd vdd  sg13_lv_pmos w=8u  l=0.13u ng=4
XN4   preb  trk   vss vss  sg13_lv_nmos w=4u  l=0.13u ng=4
XP4   preb  trk   vdd vdd  sg13_lv_pmos w=8u  l=0.13u ng=4

* ------------------------------------------------------------------------------
* Switches and their load
* ------------------------------------------------------------------------------

Xbsp  inp p track vddb vss  bootstrap
Xbsn  inn n track vddb vss  bootstrap

Xdac  p n vref
+     pre  pre  pre  pre  pre  pre  pre  pre
+     preb preb preb preb preb preb preb preb
+     vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  vss  vss  vss  vss  vss  vss  vss
+     vdd  vdd  vdd  vdd  vdd  vdd  vdd  vdd
+     vss  cdac

.nodeset v(p)={vcm} v(n)={vcm}

.tran 0.2n {tstop}

* supply current of the pair over every frame after the first
.meas tran iddb_avg avg i(Vddb) from={tframe} to={tstop}
.meas tran idd_ua   param='-iddb_avg * 1e6'

.control
run
set wr_singlescale
set wr_vecnames
wrdata bootstrap.txt v(track) v(sinp) v(sinn) v(inp) v(inn) v(p) v(n) v(vddb) v(vss)
+ v(xbsp.trackb) v(xbsp.tracka) v(xbsp.trackd1) v(xbsp.trackd2) v(xbsp.bgate1) v(xbsp.bgate)
+ v(xbsp.gate) v(xbsp.top) v(xbsp.bot) v(xbsp.gmid) v(xbsp.gctl) v(xbsp.kmid)
+ v(xbsn.trackb) v(xbsn.tracka) v(xbsn.trackd1) v(xbsn.trackd2) v(xbsn.bgate1) v(xbsn.bgate)
+ v(xbsn.gate) v(xbsn.top) v(xbsn.bot) v(xbsn.gmid) v(xbsn.gctl) v(xbsn.kmid)
quit
.endc

.end
