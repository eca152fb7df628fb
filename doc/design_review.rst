.. ----------------------------------------------------------------------------
.. design_review.rst     review cases of the converter and their cover
.. ----------------------------------------------------------------------------

=========================
siachargeshare: review
=========================

1 Review cases
==============

The plan was reviewed before design by reading it against the specification,
with hand calculations and small behavioural SAR models and no circuit
simulation. A second reading of the plan added case 9a. The table below gives
each case that held, its severity, the fix taken and the run that covers it.
Every cover named here is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Comparator offset Vos moves the MSB threshold by Vos/0.93 and the LSB
       thresholds by Vos/0.53, so mid-scale DNL is 255 Vos / VREF. A
       2 x 0.13 um pair (about 11 mV sigma) gives missing codes and SNDR
       below 47 dB.
     - misses sndr and the DNL stretch row
     - Input pair of 12 x 2.5 um a device (30 um2, about 1 mV sigma). No
       trim, as the specification allows none.
     - Model rows sndr and dnl_stretch with three mismatch samples, and a
       model test of 0.26 LSB of DNL per mV of offset (tests/test_model.py).
   * - 2
     - At ss, 1.08 V, -20 C a 0.13 um NMOS polarity switch is off at the
       0.6 V common mode and the PMOS sits at threshold, so bit 7 settles
       with a 2.5 ns time constant and is decided wrongly.
     - blocks the slow corner
     - Transmission gates with NMOS of L 0.5 um, sized from the switch
       table at slow (22.6 kohm worst for 1 + 1 um over 0.45 to 0.75 V):
       0.2 um x 2^k each side, bit 7 about 0.9 kohm.
     - ``make tables`` (tables/switch_ron.csv); rows function and linearity
       at slow (sine, dc8); model row sndr.
   * - 3
     - Fixed wire capacitance of 2.3 to 3.9 fF on each plate net adds the
       same weight to every bit, about -3 R / Cu of mid-scale DNL.
     - misses sndr and the DNL stretch row
     - At most 0.3 fF of fixed wire load a plate net; the schematic carries
       exactly 0.3 fF plus a part that scales with the bit.
     - Plate-net capacitances of the extracted cdac, listed with their
       fixed part in the README; the model takes its capacitance matrix
       from the simulated extraction.
   * - 4
     - Switches drawn per unit give about 2,550 MOS devices in the extracted
       cdac and a sine run of 24 to 96 minutes.
     - blocks sign-off in CI
     - One multi-finger device per switch, 80 MOS devices in cdac.
     - CPU time of one conversion on the schematic and on the extracted
       cdac, and of the longest run, recorded in the README.
   * - 5
     - An 8 x 8 um unit is 15.39 Cu, not 16, and precharge injection raises
       the stored reference by 1.7 to 2.4 %, which a capacitance extraction
       cannot show.
     - erodes or misses full_scale
     - Cs trimmed in 2 x 2 um units so that dc8 at typical gives the design
       ratio 1.60. Binary-scaled precharge switches make the injection a
       gain term. The model takes each bit's effective plate voltages
       from forced runs of the array at its corner (case 20).
     - Row full_scale at three corners (dc8); row model_agreement.
   * - 6
     - valid is strobed before the first sampling instant after wake-up
       with the word from before power-down, and with no reset the outputs
       are unknown in Icarus.
     - misses wakeup and logic_reset
     - en clears every register asynchronously; valid stays low until the
       first conversion after wake-up is complete.
     - wakeup bench (two enable cycles, near plus then near minus full
       scale); rows logic_reset (Icarus) and logic_bench (Verilator,
       power-down in a conversion).
   * - 7
     - A two-flop synchroniser followed by a whole frame put the sampling
       instant 116.7 to 133.3 ns after en.
     - misses the condition of wakeup
     - Sampling instant 4 cycles after the synchronised edge. The first
       synchroniser stage takes the falling clock edge, so the instant
       falls 75 to 91.7 ns after en at any phase; with both stages on the
       rising edge the worst phase came 0.13 ns past 100 ns once the switch
       drivers were added.
     - wakeup bench, en 0.2 ns after a falling clock edge (the latest phase)
       at every corner; it prints en_to_sample_ns.
   * - 8
     - Raising pre on the edge that drops the polarity controls connects
       VREF to VSS through the array, about 0.25 mA, and leaves P and N
       near the rails.
     - erodes margin
     - en low opens every switch at once, pre included. The logic keeps
       8.3 ns between a polarity switch opening and pre closing, and
       16.7 ns the other way.
     - powerdown bench (entry mid-conversion, prints iref_peak_ua); sine
       bench (prints the gaps at the switch gates).
   * - 9
     - With both inputs at VSS the NMOS pair never fires and the latch
       keeps its last decision.
     - outside the specification
     - None in the circuit. The datasheet states the 0.55 to 0.65 V input
       common-mode range and the behaviour outside it.
     - cm_recovery bench (``make cm-recovery``): a conversion at 0.30 V,
       then two at 0.60 V that must agree.
   * - 9a
     - The model's noise terms leave out sampling distortion, and the
       transistor sine has distortion but no device noise. At slow, -48 dBc
       of distortion, 1.6 mV of comparator noise and 0.90 mV of
       quantization noise give 45.8 dB with every row met on its own.
     - misses sndr unseen
     - The model applies the sampled P/N error, measured against input
       level and slope in a near-Nyquist transistor run of bootstrap and
       cdac at the same corner, before its SNDR record.
     - Model row sndr. The model bench fits the sampled-error terms from
       its own near-Nyquist run of the sampling switches on the cdac.

2 Review of the first cut
=========================

The first cut of the whole converter was then reviewed by reading its
netlists, benches and logic and the waveforms of its sign-off run, with a
few short runs of the same benches. Case 16 was found while the repairs
were made. The table below gives each case, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Codes 255 and 256 about 0.3 LSB wide at typical, bit 7 0.79 units
       short of the lower bits plus one. Bits 0 to 3 used one finger, and
       the kit's lv MOS subcircuit gives an odd finger count a fixed drain
       area, so their plates carried more junction per unit.
     - erodes sndr, linearity and the DNL stretch row
     - Every switch of bit k is 2^(k+1) fingers of 0.2 um, so every plate
       sits on the drain of an even finger count and its junction scales
       exactly. The drawn array keeps each plate's parasitics in
       proportion to its units.
     - array bench (weights, DNL at codes 63/64, 127/128, 255/256,
       383/384, full scale) at the three corners of the drawn array's
       configuration.
   * - 11
     - At ff and 85 C plate b of a waiting bit floats at 0 V behind the
       off polarity switches and takes 460 nA (bit 7) from P and N, which
       it carries to one side when the bit connects.
     - erodes dnl_stretch and model_agreement at fast
     - Both plates of bit k stay precharged until 8.3 ns before the bit
       connects (the logic's pre[7:0]). An off copy of the plate b
       precharge switch on plate a makes the leakage of a connected bit
       common to P and N.
     - array bench at fast, whose bits connect after their real waits:
       codes 63 and 64 -0.29 and -0.29 LSB from ideal with the copy,
       +0.71 and -1.01 without it (schematic).
   * - 11a
     - dc8 at ss, 1.08 V, 85 C gave 1.43 LSB, codes 219 and 292 at
       -0.1086 V and +0.1086 V, against 220 and 291 from single
       conversions.
     - erodes linearity at a crossing of the ranges
     - After the repairs of cases 10, 11 and 14 the same run gave
       0.43 LSB, codes 222 and 289 (schematic). Which change removed it was
       not isolated.
     - dc8 at the crossings of the ranges, run outside CI and recorded
       in the README.
   * - 12
     - At slow, wake-up read a first code of 24, then 23 and 23, with the
       held P - N only 0.05 LSB from the steady one, so the input sat on a
       code edge.
     - the binding wakeup row has no margin
     - The wakeup bench first converts four levels 0.5 LSB apart about
       each input and wakes the converter at the middle of the code seen
       most often. No circuit change, because the held voltage shows no
       real error.
     - wakeup bench, which prints first_held_error_lsb beside
       first_code_error_lsb.
   * - 13
     - XMk passed the bottom plate to XMp's gate only up to vdd - Vt, and
       the bottom plate dipped to -0.32 V at fast. The bootstrap bench on
       the first cut also found the plate at -0.40 V at slow, top 0.65 V
       below vdd, and 1.71 V across XMd2p at fast, above the 1.65 V
       rating.
     - reliability over life
     - XMp's gate follows the input through the boosted XMf, and XMh
       turns XMp off before the gate discharges. XMq and XMj keep the
       bottom plate at or above vss. XMb is weaker, and the delay nodes
       are damped.
     - bootstrap bench, rows bootstrap_vgs, bootstrap_vgd, bootstrap_vds
       (1.65 V) and bootstrap_junction (-0.2 V) at the three corners.
   * - 14
     - The supply bench drew 34.2 uA at slow against 21.1 uA at typical.
       A run with a supply for each block put 20.5 uA of it in the two
       sampling switches, which fought themselves at the end of track.
     - battery life at cold
     - The fix of case 13 (entry 11 of the failure notes). The converter
       draws 17.8 uA at slow with the first-cut comparator.
     - supply bench at every corner (stretch row supply_current_corners,
       printed against 50 uA); the bootstrap bench prints the switch
       pair's own current.
   * - 15
     - At slow with three mismatch samples, resolve decided the wrong way
       in two of them. The offset bench measured 4.49 mV sigma, mostly
       from the 2 x 0.13 um regenerative NMOS.
     - threatens dnl_stretch and sndr
     - Tail 1 um, input pair 45 um2 a device, regenerative NMOS
       8 x 0.5 um: 0.938 mV sigma. The comparator draws about twice the
       first cut's current and decides in 2.27 ns at slow.
     - offset bench at the first and last decision, row comparator_offset
       (sigma of 20 samples at slow, at most 1 mV); resolve finds each
       instance's trip point first.
   * - 16
     - With 2^k fingers of 0.2 um a switch, bit 7 shared with a 1.5 ns
       time constant at slow, and the decision after it read 0.28 LSB off.
     - asymmetric carries at slow
     - 2^(k+1) fingers a switch, which settles within 0.01 mV.
     - array bench at slow.

3 Per-bit precharge
===================

The fix of case 11 changed the logic's ports: the single pre became
pre[7:0], one precharge window a bit from mid-cycle 0 to mid-cycle 10 - k.
The change was reviewed against the specification by working the frame,
wake-up at any clock phase, power-down entry in a conversion and the
leakage copy through the RTL (Icarus, 200 random wake and sleep cycles,
Verilator lint, Yosys synthesis) and short array runs on the schematic.
The table below gives what it found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A held plate b at vss drains P and N through the off L 0.5 um
       polarity NMOS, 1.02 uA a side for bit 7 at ff, 85 C and 0.6 V.
       With 0.40 V in and no bit connected, P - N fell 4.2 mV over a
       conversion against 2.0 mV with floating plates. Driving those gates
       to -0.3 V moved the mid-scale carry at fast from -0.63 to
       -0.46 LSB, so this sink costs about 0.17 LSB there.
     - erodes the DNL stretch row at fast
     - None in the circuit: a shorter NMOS leaks less but does not
       conduct at slow. The model's forced runs share every bit after its
       real wait, so the leakage is part of each bit's fitted plate
       voltages.
     - ``make array-carry CORNER=fast`` (carry DNL); row model_agreement
       at fast.
   * - 18
     - The leakage copy's drain junction sits on plate a, precharged to
       VREF, so every bit weighs 0.65 % more (array bench at typical,
       +4.02 % against +3.37 % without it), and Cs had not been trimmed
       again since the first cut.
     - misses full_scale and array_full_scale
     - Cs trimmed again on the extracted array.
     - rows full_scale (dc8) and array_full_scale (array bench).
   * - 19
     - The sine bench judged only the NMOS gate of each precharge pair, and
       the PMOS gate opens one inverter later (0.16 ns for bit 7 at slow).
     - a later fault in the complement path would pass unseen
     - The sine bench records both gates and judges both.
     - sine bench gap figures.

The logic held in every case worked through: precharge of bit k never
overlaps its own polarity switches, track never overlaps a polarity
switch, the first frame after wake-up precharges every bit for at least
50 ns, en low clears pre[7:0] with every other register so no path from
VREF to VSS or to P and N opens on power-down entry, and the leakage copy
draws about 0.19 uA from VREF at fast (reference current) and nothing from
VDD.

4 Model and control logic
=========================

The model, its benches and the logic's clock gating were checked while
they were built, against the forced runs of the array, the dc8 bench and
the logic's former RTL. The table below gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A one-bit run gives each bit one effective precharge voltage, but
       the charge that bit 7's switches inject depends on the voltage they
       close onto. Fitted at full scale alone, the model put 0.66 LSB of
       DNL at mid-scale where the array bench measures 0.05 LSB.
     - misses model_agreement and dnl_stretch unseen
     - Forced pairs at full scale (code 511) and at mid-scale (code 257);
       plate a's voltage moves with the node it joins (failure note 30).
     - Row model_agreement at every corner; model bench prints the fitted
       slope and each bit's plate voltages.
   * - 21
     - With plate b at 0 V the model's common mode fell 34 mV over a
       conversion where the circuit's moves under 2 mV, so the offset was
       taken at the wrong common mode.
     - moves sndr under a large offset
     - Both plate voltages fitted from P - N and the common mode; offset
       held at its measured ends (failure note 31).
     - Fault comparator_pair_width (row sndr); model tests.
   * - 22
     - Gating the result and polarity registers' clocks could change the
       outputs that the transistor benches and the cosim rely on.
     - changes signed-off behaviour
     - Every analog-facing output stays straight from a register or from
       the former glitch-free gates; the gated RTL gave the former RTL's
       outputs before and after every clock edge over 5,000,000 random
       cycles (Verilator) and 300,000 (Icarus), scratch runs.
     - Rows logic_bench and logic_reset; every transistor bench runs the
       gated RTL through d_cosim.

5 Review of the landed converter
================================

The landed converter was reviewed by a clean-clone sign-off run with an
empty home folder, by reading its netlists, benches, model and logic, and
by short runs of single benches at single corners. It found rows that pass
only at the point where they are measured, and a sign-off whose CPU time
leaves little room on a small machine. The table below gives each case,
its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - At ff, 1.32 V, -20 C with a 0.55 V input common mode, XMt of the N
       sampling switch is forward-biased by 0.204 V at a 0.15 V input,
       against the project's 0.2 V, because top stays up to 0.2 V below
       vdd through track with a boost of about 1.0 V.
     - a project row missed inside the specified ranges
     - Boost capacitor 15 x 15 um, so top stays within 0.07 V of vdd
       (failure note 35). Worst junction -0.143 V.
     - Rows bootstrap_* at 0.55 and 0.65 V common mode at slow and fast,
       and at fast with -20 C (nine points, bootstrap bench).
   * - 24
     - A second draw of 20 samples at slow gives 1.022 mV of offset sigma
       against the row's 1 mV, where the row's own draw gives 0.938 mV. A
       comparator of exactly 1 mV passes the row about two times in five.
     - erodes the DNL budget and the stretch row
     - Comparator redesigned for at most 0.8 mV on the row's draw, traded
       against its power (failure note 39).
     - Row comparator_offset; the second draw recorded in the README.
   * - 25
     - Every forced run of the model decides b8 = 1, so bit 7 is measured
       only with poln and its other polarity is assumed.
     - an unmeasured error at the model's worst DNL code
     - A forced run on the path of code 254 (b8 = 0); every bit fitted in
       both polarities, the fit's residual printed for every bit; the
       precharge slope fitted on the step in P - N (failure note 36).
     - Model bench figures bit7_asymmetry_lsb and
       weight_residual_max_lsb; a model test with a known polarity
       asymmetry (tests/test_model.py).
   * - 26
     - At typical the supply bench gives 46.65, 48.08 and 49.54 uA at
       0.55, 0.60 and 0.65 V common mode, 0.46 uA inside the limit at the
       top of the specified range.
     - the binding supply row has no margin over the input range
     - Comparator energy a decision cut (failure note 39); target 45 uA
       at every common mode.
     - Row supply_current_common_mode (50 uA at 0.55 and 0.65 V, typical)
       and the stretch row supply_current_target (45 uA).
   * - 27
     - The clean-clone sign-off took 10,160 s of CPU, about 85 of CI's 120
       minutes on a 2-core machine, a third of its time points from the
       0.2 ns step limit of every converter bench.
     - a submission from a small machine may not land
     - The stop at fast traced to a PSP transistor that asks for limiting
       in every Newton iteration (failure note 34). The limit, lifted where
       every figure stayed the same, had to return once the comparator
       changed. Supply over two frames, the bootstrap bench over seven
       frames, the model's forced runs shortened.
     - ``.ci/run`` prints its CPU time; the README gives each bench's.

6 Held under review
====================

The charge-sharing algebra and signs, the full scale of 1024 Cu VREF / Cs,
the 12-cycle frame with nine decisions, the bootstrap overdrive at slow, the
precharge switches, kT/C noise of 45 uV, the reference charge of 1.7 pC a
conversion and the common-mode drift of 10 to 20 mV held. Power-down
leakage at fast and the transmission-gate resistance were left to
simulation, which the powerdown bench and the switch tables now cover.
