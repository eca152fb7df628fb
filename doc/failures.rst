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

3 Run time of the whole converter
=================================

The first sine run took 37 s of CPU a frame at typical with ``reltol=1e-4``
and a 0.2 ns print step, so 34 frames would have taken 21 minutes. With
``reltol=1e-3`` and a 1 ns print step the same run took 16 s a frame with
four runs sharing the machine, and the five codes of a short sine were the
same in all four settings tried (scratch runs, typical, schematic). The
benches use ``method=gear reltol=1e-3``.

4 First sampling instant after 100 ns
=====================================

With both synchroniser stages on the rising clock edge, en rising 0.2 ns
after a rising edge gave its first sampling instant 100.13 ns after en
(wakeup bench, typical, schematic): the logic's 100 ns plus the bridge,
driver and bootstrap delays. The first synchroniser stage now takes the
falling edge, which moves the latest instant to 91.7 ns plus those delays,
and the wakeup bench raises en just after a falling edge, now the latest
phase.
