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
