array -- bit weights, major-carry DNL and full scale of the reference array
* ------------------------------------------------------------------------------
* array.sp     reference array under forced polarity sequences
* ------------------------------------------------------------------------------

* Each run samples a DC input, then connects the eight bits in the order and
* at the times of a conversion, with the polarities of a chosen code's path,
* and writes P - N just before each of the nine comparator strobes. Runs come
* in pairs 2 LSB apart about a threshold, and the post script finds where
* each residue crosses zero. A threshold is only ever taken from a pair near
* it, because P and N carry nonlinear junction capacitance.
.param fclk   = 60e6
.param tclk   = {1 / fclk}
.param lsb    = {1.6 * vref / 512}
.param tup    = 30n
.param tsample = {tup + 2.5 * tclk}
.param vd     = 0
.param tstop  = {tsample + 8.6 * tclk}

* polarity of bit k: 1 connects plate a to n, as after a decision of 1
.param s7 = 0 s6 = 0 s5 = 0 s4 = 0 s3 = 0 s2 = 0 s1 = 0 s0 = 0

* supplies
Vdd   vdd 0 {vdd}
Vss   vss 0 0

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

* ------------------------------------------------------------------------------
* Control, at the logic's edges
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Array and its loads
* ------------------------------------------------------------------------------

* The drawn array's configuration lists cdac alone, so the loads come in here
.include $ROOT/cells/bootstrap.spice
.include $ROOT/cells/array_driver.spice
.include $ROOT/cells/comparator.spice

Xbsp  inp p track vdd vss  bootstrap
Xbsn  inn n track vdd vss  bootstrap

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

Xdac  p n vref
+     pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0
+     pre7b pre6b pre5b pre4b pre3b pre2b pre1b pre0b
+     polp7 polp6 polp5 polp4 polp3 polp2 polp1 polp0
+     polp7b polp6b polp5b polp4b polp3b polp2b polp1b polp0b
+     poln7 poln6 poln5 poln4 poln3 poln2 poln1 poln0
+     poln7b poln6b poln5b poln4b poln3b poln2b poln1b poln0b
+     vss cdac

* comparator with the core's clock buffer and the logic input as its load
XNck1 cmp_clk_b cmp_clk   vss vss  sg13_lv_nmos w=0.5u l=0.13u
XPck1 cmp_clk_b cmp_clk   vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XNck2 clk_c     cmp_clk_b vss vss  sg13_lv_nmos w=2u   l=0.13u ng=2
XPck2 clk_c     cmp_clk_b vdd vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
Xcmp  p n clk_c decision decision_b ready vss vss vss vss vss vss vss vdd vss
+     comparator
XNld  load decision vss vss  sg13_lv_nmos w=0.74u l=0.13u
XPld  load decision vdd vdd  sg13_lv_pmos w=1.12u l=0.13u

.ic v(vref_pin)={vref} v(vref_c)={vref} v(vref)={vref} v(decision)=0 v(decision_b)={vdd}

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Each run is a code's path and a target threshold in LSB from mid-scale,
* sampled 1 LSB below and 1 LSB above it. Sign-off takes the end codes 1
* and 511 alone (full scale). With carries = 1 (make array-carry) the
* targets also cover every threshold of the all-ones path (the bit
* weights) and the major carries at codes 64, 128, 256 and 384.
.param carries = 0
.csparam carries = {carries}

.control
if carries > 0
  compose path   values 511 511 511 511 511 511 511   257 255    129      127   385 383  65       63     1
  compose target values 128 192 224 240 248 252 254.5 1   (-1)   (-127.5) (-129) 129 127 (-191.5) (-193) (-254.5)
else
  compose path   values 511   1
  compose target values 254.5 (-254.5)
end
let lsbv   = 1.6 * @vref[dc] / 512
let tclkv  = 1 / 60e6
let tsv    = 30e-9 + 2.5 * tclkv
let tstopv = tsv + 8.6 * tclkv
echo "path target vd r8 r7 r6 r5 r4 r3 r2 r1 r0" > array.txt

let run = 0
while run < length(path)
  let code = path[run]
  let c8 = floor(code / 256)
  let c7 = floor(code / 128) - 2 * floor(code / 256)
  let c6 = floor(code / 64) - 2 * floor(code / 128)
  let c5 = floor(code / 32) - 2 * floor(code / 64)
  let c4 = floor(code / 16) - 2 * floor(code / 32)
  let c3 = floor(code / 8) - 2 * floor(code / 16)
  let c2 = floor(code / 4) - 2 * floor(code / 8)
  let c1 = floor(code / 2) - 2 * floor(code / 4)
  alterparam s7 = $&c8
  alterparam s6 = $&c7
  alterparam s5 = $&c6
  alterparam s4 = $&c5
  alterparam s3 = $&c4
  alterparam s2 = $&c3
  alterparam s1 = $&c2
  alterparam s0 = $&c1

  let goal = target[run]
  let side = -1
  while side < 2
    let vdv = (goal + side) * lsbv
    alterparam vd = $&vdv
    reset
    tran 0.5n $&tstopv uic
    let pn = v(p) - v(n)
    let t8 = tsv + 0.5 * tclkv - 50e-12
    meas tran r8 find pn at=$&t8
    let t7 = t8 + tclkv
    meas tran r7 find pn at=$&t7
    let t6 = t7 + tclkv
    meas tran r6 find pn at=$&t6
    let t5 = t6 + tclkv
    meas tran r5 find pn at=$&t5
    let t4 = t5 + tclkv
    meas tran r4 find pn at=$&t4
    let t3 = t4 + tclkv
    meas tran r3 find pn at=$&t3
    let t2 = t3 + tclkv
    meas tran r2 find pn at=$&t2
    let t1 = t2 + tclkv
    meas tran r1 find pn at=$&t1
    let t0 = t1 + tclkv
    meas tran r0 find pn at=$&t0
    echo "$&code $&goal $&vdv $&r8 $&r7 $&r6 $&r5 $&r4 $&r3 $&r2 $&r1 $&r0" >> array.txt
    destroy all
    let side = side + 2
  end
  let run = run + 1
end
quit
.endc

.end
