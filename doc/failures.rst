.. ----------------------------------------------------------------------------
.. failures.rst     design failures met while building the converter
.. ----------------------------------------------------------------------------

============================
siachargeshare: failures
============================

Each entry gives what failed, its cause and the fix. Attempts at a limit
that is still missed are recorded under that limit's row name.

1 Comparator repeated its last decision
=======================================

The first resolve run at slow found no rising output for +0.5 mV: the
comparator decided the wrong way. The SR latch loaded the two StrongARM
outputs with gate capacitance that depended on the stored state, so the node
that had fallen in the last decision fell faster again. That is hysteresis
of more than 0.5 mV. Two small inverters on each StrongARM output now drive
the latch, so both outputs see the same load in every state. The delay at
slow became 1.38 ns (resolve bench, schematic with wire loads).

2 Operating point of the powered-down converter
===============================================

With en low, P, N and every reference plate are held only by switch
leakage. ngspice's gmin and source stepping both failed on the whole
converter, though each block alone converged, and it fell back to a
transient operating point. The benches therefore start with ``uic``, the
reference pin charged to VREF and the comparator latch set, and leave 20 ns
of power-down before en rises.

3 Run time and accuracy of the whole converter
==============================================

The first sine run took 37 s of CPU a frame at typical with ``reltol=1e-4``
and a 0.2 ns print step, so 34 frames would have taken 21 minutes. A
``reltol`` of 1e-3 with a 1 ns print step took 16 s a frame, and the five
codes of a short sine at typical agreed with ``reltol=1e-4``. At slow the
same setting was not accurate enough: six of the first ten codes of the sine
moved by one or two codes against ``reltol=1e-4`` and ``3e-4``, which agreed
with each other, and the sine read 46.7 dB. ngspice also cuts ``trtol`` to 1
once XSPICE devices are present, which forces short steps. Five settings
gave the same first ten codes at slow (scratch runs, schematic): ``reltol``
1e-4 and 3e-4 with that cut, 1e-4 and 2e-4 with ``xtrtol=7``, and 3e-4 with
``xtrtol=3``. ``reltol=2e-4`` with ``xtrtol=7`` was the fastest of them, 20 s
a frame with three runs sharing the machine, and the benches use it (entry
6 changes the integration method). ``xtrtol=7`` moved codes by up to 36 at
typical with ``reltol=1e-3``, and by one with ``reltol=3e-4`` at slow.

4 First sampling instant after 100 ns
=====================================

With both synchroniser stages on the rising clock edge, en rising 0.2 ns
after a rising edge gave its first sampling instant 100.13 ns after en
(wakeup bench, typical, schematic): the logic's 100 ns plus the bridge,
driver and bootstrap delays. The first synchroniser stage now takes the
falling edge, which moves the latest instant to 91.7 ns plus those delays,
and the wakeup bench raises en just after a falling edge, now the latest
phase.

5 Integration nodes pumped above the supply
===========================================

The slow sine first stopped with "timestep too small" about 1 ns after a
comparator clock edge. The resolve bench showed why the comparator was
hard to simulate: when clk rose, xn and xp jumped from 1.08 V to 1.84 V at
slow. The input pair (30 um2 a device) turns on from off at each
evaluation, and part of its channel charge came from the drains, which the
reset switches had just let float. The drains went past the nwell junctions
of the reset switches. The reset switches on xn and xp now open about 0.1 ns
after the tail turns on, through two small inverters, so the channel charge
comes through them from vdd. The peak fell to 1.32 V, the injection and
feedthrough of the reset switches themselves, and the delay at slow to
1.33 ns. Later slow runs still stopped the same way, and entries 6 and 7
give what was changed for them.

6 Newton failures during slow comparator decisions
==================================================

With ``method=gear`` a run could stop with "timestep too small" about 1 ns
after a comparator clock edge, where the StrongARM regenerated slowly from a
residue near 1 mV. Which run stopped changed with small edits: the sign-off
run of the first cut passed at all three corners, a ten-conversion slow run
with the complement of the array driver taken from its true output stopped
at the first conversion, and ``abstol=1e-10`` cured that run but stopped
another. ``chgtol=1e-13`` also cured it but moved codes by up to two, and
``maxord=2``, ``gmin=1e-11`` and ``itl4=50`` left it stopped (scratch runs,
slow, schematic). The trapezoidal method passed the same runs and gave the
same ten codes as ``reltol=1e-4`` with gear, but for one code at a transition
(78 against 79, which the accurate gear settings also split on), in 22 % fewer
time points. The benches now use the default trapezoidal method with
``reltol=2e-4`` and ``xtrtol=7``.

7 Reference pin with no series resistance
=========================================

After the change of entry 3 the typical sine stopped with "timestep too
small, trouble with node vref_pin". The bench reference pin was a bare
10 nF capacitor. Its huge companion conductance at picosecond steps is the
likely cause, which no run has isolated. The capacitor now carries 0.1 ohm
of series resistance, as a ceramic part has, and the three sine runs that
followed completed.

8 Control bits above 31 lost in the cosim
=========================================

With the eight plate holds added, the logic drove 37 outputs through one
vector, and ``valid`` never rose in the cosim smoke test while the words
still came out. The cosim shim that ``vlnggen`` builds reads each output
port bit by bit through ``1 << i`` on an ``int``, so bits 32 and above wrap
round to the low bits. The precharge lines now take a second output vector
of eight bits, and ``make build`` checks the port order that ``vlnggen``
writes into ``outputs.h``, because the netlists list d_cosim's outputs in
that order.

9 Bit 7 settled too slowly at slow
==================================

The first array bench runs at slow, with every switch of bit k built from
2^k fingers of 0.2 um, gave code widths of 1.04 and 0.48 LSB on either side
of the carry at 128, against 0.75 and 0.74 at typical (schematic). The
threshold of the decision right after bit 7 connects lay 0.28 LSB away from
the one that the later decisions implied. A transient of that conversion
showed P - N still moving by 0.75 mV at the decision, with a time constant
near 1.5 ns, against 0.86 ns measured on the first cut. Narrow fingers
conduct less per um: at ss, -20 C and 0.6 V, 25.6 um of NMOS at L 0.5 um in
0.2 um fingers measured 1.64 kohm against 1.22 kohm in 1.6 um fingers, and
the PMOS 3.34 against 1.81 kohm. Every switch is now 2^(k+1) fingers of
0.2 um, which also makes bit 0's finger count even. The same conversion
then settled within 0.01 mV by the decision, and the two codes at the carry
came out 0.79 and 0.79 LSB wide (array bench, slow, schematic).

10 Leakage of a connected plate at fast
=======================================

With the plates held until their bits connect, the array bench at fast
still gave carries that differed on either side: codes 63 and 64 came out
+0.71 and -1.01 LSB from their ideal width (schematic). Once bit k
connects, its plate b sits at P or N, about 0.6 V, and leaks to vss through
its off precharge switch, 73 nA for bit 7 at ff and 85 C, from whichever
side the decision chose. Two such switches in series still leaked 27 nA in
the same operating point. Plate a now carries an off copy of the plate b switch, and plate a
is held at vref by its own precharge line until the bit connects, so a
connected bit loses the same charge from P and from N. Codes 63 and 64
then came out -0.29 and -0.29 LSB (array bench, fast, schematic).

11 Sampling switch fought itself at the end of track
====================================================

The first cut's two sampling switches drew 20.7 uA at slow (4.2 uA at
typical, 3.3 uA at fast), and the converter's supply bench read 34 to 37 uA
at slow against 21.1 uA at typical. A run with a separate supply for each
block put 20.5 of the converter's 34.4 uA at slow in the two switches, and
the bootstrap bench found 95 % of their charge flowing in the 10 ns after
track fell. The gate discharge started while XMp was still on, with its
gate held at the bottom plate. The boost capacitor emptied into the
pull-down, the bottom plate and XMp's gate node followed top below vss
(-0.40 and -0.52 V), and about 0.4 mA ran from vdd through XMt, XMp and the
pull-down until the 0.3 um XMx pulled the gate node up. The overlap at the
start of track that had been suspected carried 0.004 pC against 3.9 pC.
XMh now pulls XMp's gate node to vdd on the falling track, one stage before
trackb starts the discharge, and the series pair XMka and XMk lets XMp
close only after the pull-down has let go. The pair draws 1.08 uA at slow,
and the converter 17.8 uA (supply bench, slow, schematic).

12 Bottom plate below vss at both edges of track
================================================

The bootstrap bench found the bottom plate at -0.40 V (slow) and -0.34 V
(fast), and still at -0.26 V at the start of track after the fix of
entry 11. At the start of track the gate's first charge came from the
boost capacitor while the bottom plate floated, and at the end the gate's
fall kicked the floating plate down. XMq now charges the gate to about
vdd - 0.5 V from vdd, and XMj holds the plate at vin across both edges.
Driven from track directly, XMj raised the plate before XMt had let go of
top, and the boost at a 1.0 V input fell from 0.80 to 0.66 V, so XMj
switches on trackd2. The plate now stays at or above -8 mV.

13 Sampling switch never closed with XMx kept
=============================================

With the first cut's XMx (top to XMp's gate node, gate on the boosted
gate) beside the series pair XMka and XMk, that node sat at 0.68 V at slow.
XMp never conducted for inputs of 0.6 V and above, and the held output stayed
0.48 and 0.87 V below the input (scratch runs, DC inputs). XMx was dropped,
and XMh alone sets the node in hold.

14 Top plate below vdd at hold entry
====================================

With XMb at 2 um or 0.5 um, the bottom plate fell faster than XMt could
refill top, and XMt's drain was forward-biased by up to 0.35 V at slow
(scratch runs). XMb is now 0.3 um at L 0.5 um, and the boost capacitor still
recharges within about 10 ns.

15 Delay nodes of the switch outside the rails
==============================================

In the first cut, trackd1 and trackd2 were kicked past the rails through
weak long-channel drivers, which put 1.71 V across XMd2p from drain to
source at fast, above the 1.65 V rating. trackd1 now carries 6.3 fF, and
XMd2n is 0.5 um at L 0.13 um. The largest drain-source voltage at fast is
1.43 V (bootstrap bench, schematic).

16 Comparator offset of 4.5 mV sigma
====================================

The offset bench measured 4.49 mV sigma at the first decision and 4.40 mV
at the last on the first cut (20 samples, slow, schematic). The
regenerative NMOS (2 x 0.13 um) reached the input at 0.34 times their
threshold mismatch, about 3.7 mV by estimate from each device's threshold
sensitivity, and the input pair gave 1.0 mV. The attempts below were each
measured with 20 seeds at the last decision in scratch runs, except where
marked.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Attempt
     - Sigma
     - Current a cycle, slow
     - Kept
   * - longer regenerative NMOS, 8 um tail
     - 2.2 to 2.9 mV (estimate)
     -
     - no, the PMOS pair rose to 0.2 to 0.3 of the input
   * - narrow tail alone, 2, 1 and 0.5 um
     - 2.4, 2.0 and 1.9 mV (estimate)
     -
     - the 1 um tail, in combination
   * - 1 um tail, NMOS 4 x 0.5 um, pair 30 um2
     - 1.17 mV
     - 15.1 uA
     - no, over the budget
   * - the same with a 45 um2 pair
     - 1.00 mV
     - 20.1 uA
     - no, no margin
   * - the same with a 60 um2 pair
     - 0.89 mV
     - 24.8 uA
     - no, 43 fF more input capacitance and a 32 mV kickback dip
   * - 45 um2 pair, NMOS 4 x 1 um, PMOS 2 x 0.25 um
     - 0.96 mV
     - 22.6 uA
     - no
   * - 45 um2 pair, NMOS 8 x 0.5 um
     - 0.93 mV
     - 22.0 uA
     - yes

The kept sizes gave 0.938 mV over 20 samples at slow in the offset bench
through signoff. The comparator now draws 21.7, 28.3 and 36.7 uA a clock
cycle at slow, typical and fast, about twice the first cut, and decides a
0.5 mV input in 2.27 ns at slow against 1.33 ns.

17 Integration nodes pumped above the supply again
==================================================

The offset bench found xn and xp rising to 1.48 V at slow, 1.75 V at
typical and 1.97 V at fast at every rising clock edge of the first cut,
which forward-biases the reset PMOS drains and put 1.89 V across the input
pair at fast, above the 1.65 V rating. The delay chain of entry 5 released
the reset switches only 0.05 ns after the clock at fast. Its inverters now
use L 0.5 um, for 0.30 ns at slow and 0.22 ns at fast, and the peak is
0.10 to 0.11 V above vdd at every corner, at about 3 % more offset sigma.

18 Resolve bench silent under mismatch
======================================

With mismatch samples, an offset larger than 0.5 mV flipped a decision and
left the resolve bench without a rising edge to measure, and its two
comparator instances draw different mismatch. Each instance now finds its
own trip point by bisection and is then driven 0.5 mV beyond it.

19 Offset that depends on the reset history
===========================================

The tail node does not recover within the 8.3 ns or the 58 ns of reset
that precede a decision, and a start from the operating point read the
offset 0.1 to 0.35 mV away. The offset bench runs the frame's real waits
before the first and the last decision.

20 Major-carry DNL of the array above 0.25 LSB
==============================================

The array is meant to keep every major-carry DNL within plus or minus
0.25 LSB at the three corners, so that the model's DNL row keeps room for
mismatch. The attempts so far, each from the array bench on the schematic
with its estimated wire loads (0.3 fF fixed on every plate net):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Array
     - typical
     - slow
     - fast
   * - switches of 2^k fingers of 0.2 um, plates held at vss
     - -0.31 LSB
     - -0.52 LSB
     - -0.63 LSB
   * - switches of 2^(k+1) fingers
     - -0.28 LSB
     - -0.27 LSB
     - -1.01 LSB
   * - the same with the leakage copy on plate a
     - -0.33 LSB
     - -0.28 LSB
     - -0.63 LSB

Every bit below bit 7 comes out about 0.04 LSB heavy at typical, the size
that a fixed 0.3 fF on plate a predicts (a bit's weight goes as 2 Cu plus
plate a's capacitance, which carries VREF), and the mid-scale carry adds
up six of them. At fast the held plates also drain P and N through the
off polarity NMOS (review case 17). The fixed plate capacitance of the
drawn array decides the figure on the extracted netlist.

21 One extracted device a finger
================================

Magic's netlist of the first drawn array held 2,550 MOS devices against 80
switches in the schematic, because it extracts every gate finger on its
own, and the converter benches would have run several times slower.
layout/merge.py writes the netlist that is signed off, with the fingers
that share gate, bulk, length and both diffusion nets merged into one
device with ``ng`` and the summed width and junctions, and both
configurations take it through ``extracted``. LVS matches it to the
schematic.

22 Drawn array with plate wiring that did not scale
===================================================

The first drawn array put the switches in a strip below the grid and ran
each plate net to them on buses. It passed DRC and LVS, but a least-squares
fit of the extracted plate-net capacitance over bits 0 to 7 left 22 fF
(plate a) and 27 fF (plate b) that did not scale with the bit, against a
budget of 0.3 fF, and P and N carried 830 fF each with 229 fF between them
(merged extraction). The tracks of the switch rows ran beside P, N and the
control lines, and the risers and buses spanned the grid whatever the bit.

The second cut gave each grid column its own slice of its bit's switches.
The fixed part fell to 2.8 fF a net, but every slice still carried about
2.5 fF of its own, which bits 0 to 3 spread over one to eight units, and
bit 7 weighed 130.2 LSB with one polarity and 133.1 LSB with the other. The
array bench read a carry DNL of -4.46 LSB, with missing codes (typical,
extracted).

The third cut draws every reference unit over its own two-finger share of
each of its bit's eleven switches, so a bit is exactly 2^k identical unit
cells, and each cell is the mirror image of itself with P and N exchanged.
Plate a carries 8.29 to 8.60 fF a unit on every bit and plate b 7.71 to
7.80 fF, P and N differ by 0.48 %, and the weights came within 0.14 LSB at
typical (array bench, extracted). On the way, LVS first found the plates of
a bit's columns unjoined, and P and N 3 % apart from the order of the
buses; both were redrawn.

23 Bit 7 late at slow on the drawn array
========================================

On the unit-cell array the carries at 127 and 128 came out +0.80 and
-0.59 LSB at slow (array bench, extracted), against 0.04 and 0.16 at
typical. A transient showed the complement of bit 7's polarity line
falling 3 ns after its input: the drawn array adds about 0.6 pF of wire to
each bit 7 line and 0.5 pF to its complement. The driver's stages for bits
7 to 5 doubled, and the same carries became +0.29 and -0.11 LSB. The rest
is the slower sharing itself, a time constant near 1.1 ns with the drawn
plates' parasitics.

24 Solver settings of the drawn array's configuration
=====================================================

The first array bench on the extraction stopped with "Timestep too small"
at node vref_pin. The drawn array's configuration had none of the
converter's solver settings (``reltol=2e-4``, ``xtrtol=7``); with them the
runs complete.

25 Fast runs stopped on the drawn array
=======================================

The first sign-off run with the drawn array lost the fast corner of the
function row: the sine stopped at 5.79 us with "Timestep too small" and no
node named. The same deck completed with ``method=gear``, with
``reltol=1e-4``, and with the time step held to 0.2 ns, and all three gave
the same 32 codes and 55.16 dB (scratch runs, fast, extracted array); the
held step took 307 s of CPU against 286 s with ``reltol=1e-4``. With only
the sine changed, the next run lost wakeup at fast (1.41 us) and dc8 at
fast with 0.55 V common mode (0.38 us) the same way. Every converter bench
now holds its step to 0.2 ns, and both runs then completed (wakeup 0 LSB,
dc8 0.43 LSB, fast, extracted array).

26 Supply current over the limit on the drawn array
===================================================

With the unit-cell array in every converter bench, the supply bench drew
57.3 uA at typical (limit 50 uA) and 68.0 uA at fast, against 31.2 uA on
the schematic. A run with a supply for each block put 33.6 uA in the array
driver. Each control line runs through every unit cell of its bit, and bit
7's lines carried 374 to 606 fF of wire, most of it from neighbouring
Metal3 tracks 0.31 um away. Each polarity line also ran beside its own
complement, which switches the other way and doubles that coupling's
charge. The unit cell grew to 12 um, the tracks narrowed to 0.2 um and were
reordered so that no line runs beside its complement, and the switched
capacitance of the control lines fell by 38 %. The converter then drew
47.9 uA at typical and 57.7 uA at fast (sign-off run, extracted cdac).
Neither a 14 um cell nor a shield cut back to the plates gained more than
3 % further (scratch extractions).

27 Full scale lost with balanced control lines
==============================================

The first version of the 12 um cell coupled every control line equally to
P and N. The array bench then stopped with the threshold of code 511 lying
more than 24 LSB from its runs, and every threshold had moved by about
19 %. The earlier cell had coupled poln to P and polnb to N (and polp,
polpb the other way), 248 fF for bit 7, so connecting a bit injected a
charge in proportion to the bit, which was part of its weight. The lines
now run about 0.43 um from P and N in the same pattern (245 fF for bit 7),
and Cs takes 56 trim units a side for -0.19 % at typical. Full scale now
follows vdd through that injection, -1.24 % at fast against +0.41 % at slow
(array bench, extracted).

28 Major-carry DNL of the drawn array
=====================================

The attempts at a major-carry DNL within 0.25 LSB on the extracted array,
from the array bench:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Array
     - typical
     - slow
     - fast
   * - one slice of switches a column
     - -4.46 LSB
     -
     -
   * - unit cells, 10 um
     - 0.21 LSB
     - 0.80 LSB
     - 0.21 LSB
   * - the same with bit 7 to 5 drivers doubled
     -
     - 0.29 LSB
     -
   * - unit cells, 12 um, reordered tracks
     - 0.28 LSB
     - 0.31 LSB
     - 0.23 LSB
   * - common-centroid columns, fixed plate parts within 0.1 fF
     - 0.13 LSB
     - 0.23 LSB
     - 0.24 LSB
   * - the same, short columns' control lines over the top, Cs ring,
       bus pitch 1 um
     - 0.22 LSB
     - 0.30 LSB
     - 0.36 LSB
   * - the same, feed cells with a tail of control lines beside P and N
     - 0.16 LSB
     - 0.25 LSB
     - 0.28 LSB
   * - the same, every complement driven from the channel input
     - 0.16 LSB
     - 0.20 LSB
     - 0.28 LSB

On the unit cells with their columns side by side, bit 7 weighed 0.14 to
0.20 LSB more than its 128 LSB at typical and fast, and the plates of bit 0
carried about 0.4 fF more than the others a unit. The common-centroid
array removes both (entry 29). Each connecting bit injects a charge through
the coupling of its control lines to P and N, in proportion to the bit, and
the short columns first lacked the part of it that a whole column gets
where its lines run beside P and N below the grid, so bits 3 to 0 came out
up to 0.08 LSB heavy. A tail of the same run in the top feed cell restores
it in proportion to the bit.

At slow, bit 7 shares with a time constant near 1.35 ns, and 8.3 ns after
it connects about 0.46 mV of its step is still left at the next decision
(scratch transient of the array bench). Driving every complement from the
channel input took half a ns of the delay, and bit 7's error at slow fell
from -0.16 to -0.11 LSB. On the schematic, which carries no wire load, the
same change moved bit 7 at fast from -0.18 to -0.37 LSB and the worst
carry there from -0.47 to -0.97 LSB (-0.18 to -0.32 LSB at typical); the
extracted array, whose bit 7 control lines carry 0.3 to 0.5 pF of wire, did not
move at typical or fast. The cause on the schematic has not been found. A further cut of the time constant
needs about a quarter more switch width on every bit, which would add an
estimated 2.5 uA of supply at typical where 1.9 uA is left, or a later
comparator strobe, which changes the frame. The fast corner misses by 0.03 LSB at code 255.

29 Plate wiring of the common-centroid array
============================================

The columns of bits 7 to 4 were nested about bit 4's column and bits 3 to
0 moved to short columns at the sides, so each bit's ties over the top of
the grid now pass the other bits' columns. The least-squares fixed part of
the plate-net capacitance over bits 0 to 7 went through the steps below
(merged extraction, ``make layout``).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Array
     - plate a
     - plate b
   * - ties of every bit at 0.6 um pitch, no shield, short columns centred
     - 2.57 fF
     - 1.69 fF
   * - vss lines between the ties, short columns at the top
     - 0.99 fF
     - -0.10 fF
   * - TopMetal1 vss between the columns, short columns with ties of their
       own
     - 0.61 fF
     - 0.57 fF
   * - tie lengths trimmed from that extraction
     - -0.07 fF
     - -0.01 fF

In the first step plate a of bit 7 coupled 16 fF to plate a of bit 6,
mostly along the parallel ties, and any such coupling between two bits is
a capacitance between P and N for some codes. Neighbouring columns of two
bits also coupled their plates a by 0.06 fF a cell pair, and Metal5 on the
cell edges took only 15 % of that, because the path was TopMetal1; vss on
TopMetal1 between the columns took it to 0.01 fF. A tie between its vss
lines carries 0.26 fF a um (plate a) and 0.35 fF a um (plate b), so a few
um of tie decide the fixed part, and each bit's tie is trimmed by the
length that its first extraction asked for (``TIE_TRIM``).

The array bench on the trimmed array then read bit 0 at -0.10 LSB and bit
7 at 129.9 LSB at typical, with a carry DNL of 3.7 LSB. The feed cells
below the short columns ran their control lines beside P and N, so
connecting bit 0 injected its charge through 16 cells instead of one
(polp0 to N 13.0 fF against 1.2 fF a unit). P and N were moved to Metal5
over a vss sheet in the feed cells, and the carries came within 0.24 LSB
at every corner, but the supply bench then drew 50.4 uA at typical, above
its 50 uA limit: the control lines carried 5.38 pF against 4.67 pF on the
earlier array, 0.43 pF of it in the feed cells. The short columns' control
lines now leave at the top of the grid, over their ties, and the feed cells
carry only P, N, vss and vref.

The Cs blocks were mirrored about the grid's centre line, so that Cs_P and
Cs_N have one centroid, and each gained a ring of dummy units on vss. The
ring first left N 16 fF above P, because the n risers outside the blocks
no longer stood beside an n column. They now run over the outer dummy
column, and a p stripe of the same length over the inner one. With the
buses below the grid at 1 um pitch as well, which cut the control lines'
wire by 2.5 %, P carries 2036 fF and N 2035 fF.

30 Model weights taken at full scale alone
==========================================

The first model took each bit's effective precharge voltage from the
forced pairs of the all-ones and all-zeros paths (inputs 254.5 LSB either
side of mid-scale) and the attenuation from a fit of two device
capacitances, one on P and N and one a unit on the plates. The fit of the
two capacitances diverged on the slow runs, because both move every step's
attenuation nearly alike (condition number about 10^6), so each bit's
switch capacitance is now found on its own, from bit 7 down, by bisection
on the pairs' attenuation. Bits 3 to 0 move the attenuation less than the
comparator's kick moves the pairs and take bit 4's share a unit.

The model then gave 51.0 to 51.8 dB at slow (three samples, scratch run of
the model bench) with 0.66 LSB of DNL at codes 255 and 256 even with the
offset set to zero, where the array bench measures within 0.05 LSB. Fed
the array bench's own sampled P - N on the path of code 257 at mid-scale
(slow, clean-clone run of a4e34d1), the model read P - N after bit 7
1.25 mV below the transistors, and the bits after it agreed. Bit 7 closes
onto N at 0.2 V on the full-scale path and at 0.6 V at mid-scale, and the
charge that its switches inject depends on that voltage. The model now
takes one pair at full scale (code 511) and one at mid-scale (code 257),
and plate a's voltage moves with the voltage of the node it joins
(``precharge_slope``), which joins the two. With the common mode fitted as
well (entry 31) the slope came out at -1.2 to -3.3 mV/V at slow, and the
model gave 53.7 to 54.3 dB at slow and 0 LSB of code error against dc8 at
every corner (clean-clone run of 54d73a2).

31 Common mode of the model
===========================

With plate b taken at 0 V, the model's common mode fell 19 mV when bit 7
connected and 34 mV over a conversion at slow, where the forced runs
measure under 2 mV. The comparator's offset is held between its values at
the first and last decision's common mode, and with a fault that put
-40 mV of offset on the pair the two measured common modes lay 0.25 mV
apart; extrapolated over the model's 34 mV, the offset moved by 34 mV and
the model lost 419 codes. Both plate voltages of each bit are now fitted,
from the measured P - N and common mode after it connects, and the offset
is held at its end values outside the measured common modes. The model's
common mode then follows the forced runs, and the fault gives 42.4 to
43.0 dB in the three samples at slow (planted fault comparator_pair_width,
clean-clone run of 54d73a2), against 53.7 to 54.3 dB without it.

32 CI time with the model benches
=================================

The model and agreement benches add about 175 s of one core for each
model run (four forced transients, the offset search, the noise estimate
and nine frames of the sampling switches) and about 380 s for each
agreement run, which simulates dc8 on transistors beside them. With the
flow, the logic bench and a fault that reruns the model at three samples,
the converter's sign-off grew by about 2,700 s of CPU, against a clean-clone
run that already took 27.4 minutes. The array bench's 32 forced runs a
corner (about 650 s each) were the drawn array's only long item: sign-off
now takes the two end thresholds that the full-scale row needs (four runs,
about 75 s a corner), and the bit weights and major carries are run by
``make array-carry CORNER=...``. The model's forced pairs keep the weights
in the sign-off at every corner, through the agreement bench.

33 Wakeup bench past its time-out in CI
=======================================

The CI run of 951765c ended in SIGNOFF FAIL: at slow, the wakeup bench's
ngspice run had not finished after its 10 minutes, so row wakeup had no
value there. The clean-clone run of the same commit on this machine took
451 to 472 s for the three wakeup runs and 944 to 1011 s for the sine runs
(of 25 minutes), with ten single-thread jobs on 8 cores; in the CI run the
drawn array's DRC took 390 s against 294 s, so that machine ran about a
third slower, and the wakeup run at slow passed 600 s. Two simulations of
the whole converter had been given time-outs only 1.3 and 1.5 times their
run time. Fix: patience = 2 doubles every simulation's time-out (wakeup
20 minutes, sine 50), and .ci/run gives the converter one job more than
the machine's cores (nine at most), so that a machine with fewer cores
does not slow every simulation by running nine jobs at once.

34 Time step too small at fast
==============================

Entry 25 held every converter bench's step to 0.2 ns after fast runs on the
drawn array stopped with "Timestep too small" and no node named. The stop
was reproduced at commit 587d4de with ngspice's own 1 ns limit: dc8 at fast
with 0.55 V common mode stops at 376.237 ns with a step of 1.25e-21 s,
"cause unrecorded". That step is one eighth of ngspice's minimum step
(1e-11 of the 1 ns limit), so Newton's iteration failed at every step size
from the normal one down to the minimum. The same stop came at the same
time with ``itl4=100``, with ``delmin=1e-15``, and with 10 % hysteresis on
the logic's input bridge, so neither the iteration count, the minimum step
nor the bridge's threshold is involved. At that instant the comparator was
1 ns into a near-metastable decision of b8: son and sop 16 mV apart at
0.75 V, xn and xp at 0.36 V (scratch runs of the saved deck).

"Cause unrecorded" means that no node failed the convergence test and no
device was named. In ngspice 45 the loader of the compiled (OSDI) device
models, which carries every PSP transistor of the kit, counts a
non-convergence whenever a device asks for voltage limiting, and names as
the trouble device a pointer that its loop has already run past, which is
empty. So a PSP transistor kept asking for limiting through every Newton
iteration at that time point. Which transistor was not found. The stop
depends on the exact path of the solution: ``method=gear``,
``reltol=1e-4``, a 0.2 ns step, and the default truncation tolerance of
the XSPICE devices in place of ``xtrtol=7`` each passed the same point.

The benches were then run on the circuits of 8ebce79 with ngspice's own
limit at every corner (scratch runs) and compared with the clean-clone
run of that commit at 0.2 ns. None stopped.

.. list-table::
   :header-rows: 1
   :widths: 26 37 37

   * - Bench
     - 0.2 ns (clean-clone run)
     - ngspice's own 1 ns limit
   * - sine
     - 54.30 / 55.53 / 56.31 dB; 55,821 points at typical, 56,497 at fast
     - 54.305 / 55.996 / 56.311 dB; 36,842 / 36,859 / 37,278 points. One
       code of 32 at typical is 188 against 187
   * - dc8
     - linearity 0.43 LSB at every corner, full scale -0.12 / -0.53 /
       -1.74 %, mismatch samples 0.71, 0.43, 0.43 LSB, 0.71 LSB at fast
       and 0.65 V
     - the same to the printed digits, 9,935 to 10,091 points a run
   * - wakeup
     - 0 LSB at every corner, held error within 0.040 LSB, 91.9 ns from en
       to the sampling instant at slow
     - 0 LSB at every corner, 0.023 LSB at slow and 0.040 LSB at fast,
       91.908 ns; 18,454 and 18,743 points at slow and fast
   * - supply, typical
     - 48.08 uA over four frames, 7,710 points
     - 48.19 uA over two frames, 2,743 points
   * - powerdown, fast
     - 0.431 uA, entry peak 1120 uA
     - 0.431 uA, 1120.8 uA, 4,567 points

The sine's point count at typical is from a scratch rerun of the same deck
at 0.2 ns, which gave 55.528 dB, the clean-clone run's figure. dc8, wakeup,
supply and powerdown then ran at ngspice's own limit, and the sine kept the
0.2 ns step because one of its codes moved.

With the comparator of entry 39 and the 15 um boost capacitor of entry 35,
dc8 at fast stopped again at ngspice's own limit, at 627 ns with a step of
1.25e-21 s, "cause unrecorded" (scratch run of the merged tree), while the
same deck at 0.2 ns completed. A limit lifted because one set of circuits
happened to pass is not a fix, so every converter bench holds its step to
0.2 ns again. The cure at the cause needs the limiting device named, which
ngspice 45 does not do, and the sign-off keeps the cost of the 0.2 ns step.

35 Sampling switch junction at fast and cold
============================================

At ff, 1.32 V, -20 C with the input common mode at 0.55 V, the bootstrap
bench read a junction of -0.204 V against the project's -0.2 V, on XMt of
the N switch at a 0.15 V input, and -0.188 V at fast (85 C). XMt's nwell
sits on top, and with a boost of about 1.0 V top stayed up to 0.2 V below
vdd through the track window for inputs under about 0.3 V, so XMt's source
junction to its own well conducted. The attempts (scratch runs, 17-frame
bench, schematic switch on the extracted cdac) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Switch
     - Junction, worst
     - Kept
   * - well of XMt and XMp on a cross-coupled pair that picks the higher of
       vdd and top (XMw2 2 um)
     - -0.103 V at ff -20 C, but -0.176 V at slow 0.55 V
     - no, the well floated 64 mV below vdd in hold and lagged top at the
       start of track
   * - the same well on XMt alone
     - -0.205 V at slow 0.55 V
     - no
   * - boost capacitor 16 x 16 um
     - -0.105 V at ff -20 C
     - no, 5 to 6 % more current, XMg1 drain-source 1.62 V at slow
   * - boost capacitor 15 x 15 um
     - -0.143 V (XMi2p at slow 0.55 V), -0.121 V at ff -20 C
     - yes

The 15 um capacitor raises the boost to 0.91 to 0.93 V at slow and 1.07 to
1.10 V at ff, 1.32 V, -20 C, so top stays within 0.07 V of vdd at a 0.15 V
input. The pair draws 4 to 5 % more (1.297 against 1.241 uA at typical),
and the largest drain-source voltage rose from 1.51 V to 1.61 V (XMg1 at
slow, 0.65 V), 40 mV inside the 1.65 V rating. A wider XMg1 (8 um) cut that
peak to 1.55 V for 5.5 % more current, and a 2 um XMg2 took gate-source to
1.654 V; neither was kept. The worst junction is now XMi2p's drain
(tracka), kicked above vdd at the fall of track, which the capacitor does
not touch.

36 Bit 7's precharge slope joined on plate a alone
==================================================

With a forced run on the path of code 254 (b8 = 0), bit 7 is shared in
both polarities, and the fitted model was replayed along each forced run
from its sampled P - N. At slow it missed bit 7 by 0.13 to 0.15 LSB on
every run, one way on the all-ones path and the other way on the path of
code 257 (block runs of 8ebce79, refitted outside the bench). The
precharge slope had given plate a one voltage on both paths, which left
plate b 2.0 mV apart (0.129 V near full scale against 0.131 V at
mid-scale, slow, sample 1), and plate b carries nearly as much of the step
in P - N as plate a. The slope now brings the two paths' steps in P - N
together, with plate b counted at its share. On the same runs bit 7's
residual fell to 0.002 LSB, the slope went from -1.2, -2.9 and -3.3 to
-6.3, -8.0 and -7.8 mV/V, and the largest DNL from 0.17, 0.53 and 0.66 LSB
to 0.19 (code 128), 0.39 and 0.52 LSB (code 255). The 1.1 to 2.8 mV
between the two polarities of bits 6 to 0 came from reading them on two
paths (polp at mid-scale, poln near full scale). Read both ways at
mid-scale, the weights of every bit differ between polarities by at most
0.025 LSB.

37 Cheaper forced runs
======================

A second run on the path of code 254, as a pair, took the forced runs to
4,964 time points against 4,380 (slow, three samples, scratch runs). With
either run of that pair left out of the fit, no threshold moved by more
than 0.047 LSB and the largest DNL by at most 0.015 LSB, so the path runs
once. The runs on the full-scale paths (codes 511 and 0) stop after the
decision that follows bit 7, which is all that the slope needs, and every
run stops just after its last strobe. The forced runs now take about 3,925
points. Cutting the 30 ns of idle before track to 10 ns saved 4 % of a run
but moved the common mode at every decision by 85 uV, and was not kept.

38 Switch capacitance of bits 3 to 0
====================================

Fitted down to bit 0 from the pair on the path of code 257 (slow), bit 2
came out at 6.91, 3.43 and 6.01 fF in the three samples, and bit 0 at 0.76
and 3.05 fF with no value at all in sample 1. No threshold moved by more
than 1/64 LSB either way. Bits 3 to 0 still take bit 4's share a unit.

39 Comparator power against its offset
======================================

The supply bench drew 46.65, 48.08 and 49.54 uA at typical with 0.55, 0.60
and 0.65 V input common mode, against a target of 45 uA, and the offset
row read 0.938 mV on its own draw and 1.022 mV on a second one, against a
target of 0.8 mV. The input pair's channel charge grows with its area, so
each attempt was judged on three figures: the comparator's own current
with its clock running at 60 MHz, typical, 0.55 and 0.65 V (the comparator
and its clock buffer alone, schematic); the resolve delay at slow; and an
offset sigma estimated from each device's threshold sensitivity at slow
and the kit's mismatch coefficients (scratch runs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 12 12 16

   * - Comparator
     - Current, 0.55 / 0.65 V
     - Delay, slow
     - Sigma, estimate
     - Kept
   * - as landed (45 um2 pair, 1 um tail)
     - 24.1 / 29.3 uA
     - 2.27 ns
     - 1.00 mV
     -
   * - tail opened once the latch has decided
     - 15.9 / 19.1 uA
     - 2.49 ns
     - 1.00 mV
     - yes
   * - the same, pair 28 x 2.5 um (70 um2)
     - 19.0 / 22.7 uA
     - 2.69 ns
     - 0.81 mV
     - no
   * - the same, pair 18 x 4 um (72 um2)
     - 19.9 / 24.1 uA
     - 3.40 ns
     - 0.79 mV
     - no, slower and more current
   * - 45 um2 pair, regenerative NMOS 8 x 1 um
     - 18.2 / 22.4 uA
     - 3.04 ns
     - 1.06 mV
     - no, the PMOS share rose from 0.04 to 0.09
   * - 45 um2 pair, regenerative PMOS 4 x 0.13 um
     - 16.2 / 19.1 uA
     - 2.48 ns
     - 0.99 mV
     - no
   * - 0.6 um tail, 45 um2 pair
     - 14.5 / 16.8 uA
     - 3.09 ns
     - 0.95 mV
     - the tail
   * - 0.6 um tail, 70 um2 pair
     - 16.8 / 19.4 uA
     - 3.38 ns
     - 0.77 mV
     - no, 0.909 mV on the row's draw with the trim added
   * - 0.6 um tail, 100 um2 pair
     - 19.8 / 22.6 uA
     - 3.87 ns
     - 0.70 mV
     - yes

Opening the tail once the latch has decided keeps the pair's channel from
reaching its full charge and stops xn and xp short of vss, which took a
third off the comparator's charge a decision and most of its slope over
the common mode. The 70 um2 pair gave 40.37 and 41.24 uA in the supply
bench at 0.55 and 0.65 V, but 0.909 mV on the row's draw. The kept
comparator gives 43.25, 43.79 and 44.35 uA, and 0.620 mV on the row's draw
and 0.647 mV on the second (scratch runs on the final cell). The offset
samples change completely whenever devices are added to the cell, so the
draws of successive versions were not correlated (0.909, 0.771 and
0.620 mV), and the sensitivity estimate, about 0.7 mV, is the fairer guide
to the geometry. The 100 um2 pair adds its gate charge to the sampled
charge, and full scale fell by about 1.2 % at every corner (dc8 at
typical -1.74 % against -0.53 %, at fast -2.92 % against -1.74 %); Cs lost
12 trim units a side to restore it.

40 Offset trim step too large
=============================

The trim must reach 4 mV each way in steps of at most 0.25 mV at every
corner. One unit of each element below was searched at the last decision
(scratch runs, nominal).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Trim element, one unit
     - slow
     - typical
     - fast
   * - current beside the pair, 0.15 x 2.5 um
     - 0.094 mV
     - 0.296 mV
     - 0.579 mV
   * - current beside the pair, 1 x 2.5 um
     - 1.13 mV
     - 1.56 mV
     - 1.84 mV
   * - NMOS capacitor on xn or xp, 0.15 x 0.13 um
     - 0.14 mV
     - 0.28 mV
     - 0.31 mV
   * - 31 such units on xn or xp
     - 4.1 mV
     - 6.5 mV
     - 8.2 mV
   * - 31 NMOS capacitors on son or sop
     - 3.7 mV
     - 5.2 mV
     - 6.6 mV

A current trims six times more at fast than at slow, and longer current
units trimmed mostly through the idle unit's capacitance and spread 2.4 to
2.9 times. A capacitor on the latch nodes spreads 1.8 times. In the cell,
0.17 um NMOS units weighed 0.26, 0.64, 1.37, 2.82 and 5.61 mV at typical,
so the carry into bit 4 stepped 0.57 mV. At 0.15 um the trim bench gave a
largest step of 0.31, 0.42 and 0.52 mV at slow, typical and fast, with a
range of 5.5 to 9.8 mV. NMOS capacitors left the model's sampling deck
with no operating point (entry 42), and the PMOS capacitors that replaced
them give 0.48 and 0.55 mV at typical and fast. Bit 4 weighs 4 to 6 % more
a unit than bits 3 to 0 together, for a cause not found. The smallest unit
is itself about 0.3 mV at fast, so a smaller element is needed, for
example two capacitors in series or a node of less gain. The row
trim_step stays open.

41 ready with the decision
==========================

Taken from one inverter after the NAND of sets and rsts, ready rose 0.01
to 0.02 ns before outp and outn had settled. Two stages at L 0.5 um gave
0.215 ns at fast, and two at L 0.65 um give 0.33 to 0.45 ns at the three
corners (resolve bench, scratch runs).

42 Tail node with no operating point
====================================

The model's sampling deck holds clk low, and its operating point falls
back to a transient one. It stopped with "trouble with node xcmp.tailc"
or "xcmp.tail", then NaN everywhere, with a cut-off switch in series with
the tail switch (above or below it), with one more inverter after the
decision, and with NMOS trim capacitors (gate on son or sop). The tail
switch now takes a NOR of clk's complement and the decision, ready comes
from the decision through two long stages, the tail carries a wire load,
and the trim capacitors are PMOS with the gate on the control line. The
sampling deck then completes at slow.

43 Sign-off CPU over its aim
============================

The sign-off is meant to take at most 7,200 s of CPU on a clean clone,
against 10,160 s for 8ebce79. The attempts so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result
   * - dc8, wakeup, supply and powerdown at ngspice's own step limit
     - a third fewer points and the same figures on the circuits of
       8ebce79, but dc8 at fast stopped with the present comparator
       (entry 34); withdrawn
   * - supply over two frames, bootstrap bench over seven
     - supply 4,400 points a run against about 7,700, bootstrap 7,500
       against 18,100, which paid for the bootstrap rows' six new points
   * - forced runs of the model stopped after their last strobe, the
       full-scale paths after bit 7
     - about 3,925 points a model run against 4,380 (entry 37)

The clean-clone run of 141463d took 10,869 s of CPU. The comparator grew
from 35 to 83 devices with its ports and trim, about 10 to 15 % on every
time point of the whole converter; its offset bench now takes about 53 s a
sample against about 20 s, and the new trim bench about 205 s a corner.
The sine (about 950 s a corner), wakeup (about 500 s), dc8 (about 260 s,
thirteen runs with the agreement bench) and the model's block runs hold
most of the rest. The aim stands in signoff/pending.

44 Planted pair-width fault without a value
===========================================

The planted fault comparator_pair_width puts one device of the input pair
at half width, and row sndr (model, slow, three samples) is meant to catch
it. On the comparator of entry 39 the model's sampling deck, which holds
the comparator in reset, found no operating point in sample 1 ("trouble
with node xcmp.tail", the tail node, which floats in reset), so the row had
no value there, and the sign-off counts a run without a value as an error,
not as a caught fault. Samples 2 and 3 gave 46.89 and 46.81 dB against
47 dB (scratch run of the merged tree; clean-clone run of 141463d),
against 42.4 to 43.0 dB on the landed comparator (entry 31). A shunt of 1 Tohm on
every node of the sampling deck let sample 1 converge, but the unpatched
model then lost two of its three samples the same way, so it was not kept.
The fault stands in signoff/pending.
