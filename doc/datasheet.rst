.. ----------------------------------------------------------------------------
.. datasheet.rst     siachargeshare converter datasheet
.. ----------------------------------------------------------------------------

===================================================
siachargeshare: 9-bit 5 MS/s charge-sharing SAR ADC
===================================================

1 Description
=============

siachargeshare is a 9-bit differential successive-approximation ADC for
IHP SG13G2 (sg13_lv devices and cap_cmim MIM capacitors) at a 1.2 V
supply. It converts at 5 MS/s from a 60 MHz clock and is meant as the
burst-mode digitiser of a battery-powered signal chain. It draws no static
current in power-down, and its first conversion after wake-up is valid.

The input is sampled by two bootstrapped NMOS switches onto the sampling
capacitors Cs, whose top plates are the held nodes P and N. A binary array
of eight floating MIM capacitors (128 to 1 units of 2 x 2 um) is
precharged from the reference pin while the input is tracked. After each
decision of the StrongARM comparator one capacitor is switched across P
and N with the polarity that the decision demands, so the reference charge
is shared onto the held nodes and no reference buffer runs. Full scale is
1.60 V peak-to-peak differential for a 1.00 V reference.

The block diagram is given below.

.. code-block:: text

    inp --[bootstrap]--+-- P ------------------+--[comparator: StrongARM + SR latch]--> decision
                       |                       |                                          |
                      Cs   [cdac: 8 floating caps,                                         v
                       |    precharge to vref,               [sar_control, synthesisable
    inn --[bootstrap]--+-- N ------------------+    polarity switches]     SystemVerilog]
                      Cs           ^ vref                                   |  track, pre[7:0], cmp_clk,
                                   |                                        |  polp[7:0], poln[7:0]
                                   +---- [array_driver] <-------------------+  data[8:0], valid

The sampling capacitors, the reference array and its switches form one
drawn cell, the cdac, whose layout is shown in Figure 4.

2 Pins
======

The converter's pins are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - inp, inn
     - analog in
     - differential input, 0.55 to 0.65 V common mode, plus and minus
       0.40 V a side at full scale
   * - vref
     - analog in
     - reference, 1.00 V from a low-impedance source with 10 nF at the pin
   * - clk
     - digital in
     - 60 MHz clock
   * - en
     - digital in
     - asynchronous enable, low for power-down, which clears the control
       logic
   * - data[8:0]
     - digital out
     - offset-binary result, 0 at negative full scale and 511 at positive
   * - valid
     - digital out
     - high for one clock cycle when data holds a new result
   * - vdd, vss
     - supply
     - 1.2 V supply (1.08 to 1.32 V) shared by the analog core and the logic

3 Electrical characteristics
============================

The table below holds every row of the specification and of the
project's sign-off configuration, with a few figures that no row judges.
"CI 75b7731" is ``.ci/run`` on a clean clone of commit 75b7731, which ended
SIGNOFF OPEN on the converter, with every failing item in its pending list, and SIGNOFF PASS on the drawn array. A transistor figure is taken with the
cdac as its extracted layout and the other blocks as schematics with
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 34 13 18 12 13 10

   * - Parameter
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - Resolution
     -
     - 9 bits, offset binary
     -
     - design
     -
   * - Conversion rate
     -
     - 5 MS/s, 60 MHz clock
     -
     - design
     -
   * - Full scale, differential peak-to-peak
     -
     - 1.60 x VREF (1.60 V)
     -
     - design ratio
     -
   * - function_typical: SNDR, near-Nyquist sine, -1 dBFS
     - at least 47 dB
     - 56.09 dB
     - typical
     - transistors, extracted cdac
     - CI 75b7731
   * - function: the same at every corner
     - at least 47 dB
     - 55.14 / 56.09 / 54.19 dB
     - slow / typical / fast
     - transistors, extracted cdac
     - CI 75b7731
   * - sndr: SNDR, 4096-point near-Nyquist sine, three mismatch samples
     - at least 47 dB
     - 54.51, 54.28, 54.02 dB
     - slow
     - model
     - CI 75b7731
   * - sndr_stretch
     - at least 50 dB (stretch)
     - 54.02 dB worst
     - slow
     - model
     - CI 75b7731
   * - dnl_stretch: largest DNL, three mismatch samples
     - at most 0.5 LSB (stretch)
     - 0.16, 0.25, 0.33 LSB
     - slow
     - model
     - CI 75b7731
   * - Largest INL, endpoint line, three mismatch samples
     -
     - 0.22, 0.24, 0.31 LSB
     - slow
     - model
     - CI 75b7731
   * - model_agreement: model codes against transistor codes, eight DC inputs
     - at most 1 LSB
     - 1 / 0 / 0 LSB
     - slow, typical, fast
     - model and transistors
     - CI 75b7731
   * - linearity: eight DC inputs, distance from the endpoint line
     - at most 2 LSB
     - 0.57 / 0.43 / 0.43 LSB
     - slow / typical / fast
     - transistors, extracted cdac
     - CI 75b7731
   * - linearity_mismatch: the same, three mismatch samples
     - at most 2 LSB
     - 0.57, 0.57, 0.57 LSB
     - slow
     - transistors, extracted cdac
     - CI 75b7731
   * - linearity_common_mode: the same at 0.55 and 0.65 V common mode
     - at most 2 LSB
     - 0.71 LSB worst
     - slow, fast
     - transistors, extracted cdac
     - CI 75b7731
   * - full_scale: full scale against 1.60 x VREF
     - within 3 %
     - +0.29 / -0.53 / -1.74 %
     - slow / typical / fast
     - transistors, extracted cdac
     - CI 75b7731
   * - array_full_scale: the drawn array alone
     - within 3 %
     - +0.22 / -0.49 / -1.67 %
     - slow / typical / fast
     - extracted cdac
     - CI 75b7731
   * - wakeup: first conversion 100 ns after en against the steady code
     - at most 1 LSB
     - 0 LSB
     - every corner
     - transistors, extracted cdac
     - CI 75b7731
   * - en to first sampling instant, latest clock phase
     -
     - 91.9 ns
     - slow
     - transistors, extracted cdac
     - CI 75b7731
   * - comparator_delay: 0.5 mV resolved
     - at most 5 ns
     - 3.87 ns
     - slow
     - schematic with wire loads
     - CI 75b7731
   * - Comparator offset, sigma of 20 samples (project row)
     - at most 1 mV
     - 0.620 mV
     - slow
     - schematic
     - CI 75b7731
   * - Comparator noise at the comparator, rms (an estimate from .noise)
     -
     - 98 / 110 / 128 uV
     - slow / typical / fast
     - schematic
     - CI 75b7731
   * - supply_current: analog supply at 5 MS/s
     - at most 50 uA
     - 43.8 uA
     - typical
     - transistors, extracted cdac
     - CI 75b7731
   * - Analog supply at the other corners (stretch)
     - at most 50 uA
     - 37.8 / 52.3 uA (missed at fast)
     - slow / fast
     - transistors, extracted cdac
     - CI 75b7731
   * - Reference pin current at 5 MS/s (not supply current)
     -
     - 15.06 uA
     - typical
     - transistors, extracted cdac
     - CI 75b7731
   * - powerdown_current: analog core, en low
     - at most 1 uA
     - 0.455 uA
     - fast
     - transistors, extracted cdac
     - CI 75b7731
   * - Control logic power at 5 MS/s, logic bench activity
     -
     - 199.0 uW
     - typical
     - routed netlist, OpenSTA
     - make flow-power, a8e972e
   * - Figure of merit, analog, reference and logic
     -
     - 122.3 fJ a step (266.6 uW, ENOB 8.77)
     - typical
     - model SNDR, transistor and routed power
     - CI 75b7731 and make flow-power a8e972e
   * - logic_bench: failed checks
     - 0
     - 0
     - one run
     - RTL, Verilator
     - CI 75b7731
   * - logic_reset: unknown outputs after en
     - 0
     - 0
     - one run
     - RTL, Icarus
     - CI 75b7731
   * - setup_slack: worst, slow and fast, 5 % derate
     - at least 0 ns
     - 1.105 ns
     - slow
     - routed netlist
     - CI 75b7731
   * - hold_slack: worst, slow and fast, 5 % derate
     - at least 0 ns
     - 0.114 ns
     - fast
     - routed netlist
     - CI 75b7731
   * - route_violations
     - 0
     - 0
     - one flow
     - routed netlist
     - CI 75b7731
   * - Supply at 0.55 / 0.60 / 0.65 V common mode (project rows, 50 uA
       and a 45 uA stretch target)
     - at most 50 uA
     - 43.2 / 43.8 / 44.4 uA
     - typical
     - transistors, extracted cdac
     - CI 75b7731
   * - Comparator trim range, shorter side (project row)
     - at least 4 mV
     - 4.88 / 6.84 / 8.38 mV
     - slow / typical / fast
     - schematic
     - CI 75b7731
   * - Comparator trim, largest step (project row)
     - at most 0.25 mV
     - 0.375 / 0.484 / 0.547 mV (missed)
     - slow / typical / fast
     - schematic
     - CI 75b7731
   * - Comparator ready after the decision settles (project row)
     - at least 0.2 ns
     - 0.385 / 0.345 / 0.329 ns
     - slow / typical / fast
     - schematic
     - CI 75b7731
   * - Comparator zero switch, open: capacitance on each input, difference,
       leakage (project rows)
     - 0.5 fF, 0.01 fF, 10 pA
     - 0.160 fF, 0 fF, 1.82 pA
     - fast
     - schematic
     - CI 75b7731
   * - bootstrap_vgs / vgd / vds: largest device voltage, 0.55 to 0.65 V
       common mode, and at fast also -20 C (project rows)
     - at most 1.65 V
     - 1.42 / 1.47 / 1.61 V
     - every corner
     - schematic
     - CI 75b7731
   * - bootstrap_junction: most forward-biased junction, the same points
       (project rows)
     - at least -0.2 V
     - -0.143 V
     - every corner
     - schematic
     - CI 75b7731

Full scale follows the reference pin, with a fixed part from the charge
that the switches inject: the drawn array's full scale at typical is
1.413 V, 1.590 V and 1.766 V at a VREF of 0.9, 1.0 and 1.1 V, ratios of
1.570, 1.590 and 1.605 against the design ratio of 1.60 (array bench end
thresholds, ``signoff sim signoff/cdac.toml array --at vref=0.9,1.0,1.1``,
cdac of 7cca61f, extracted; Figure 3). The full-scale rows hold at VREF =
1.00 V.

4 Frame timing
==============

A conversion takes one frame of 12 cycles of the 60 MHz clock (200 ns).
Cycle numbers count from the start of the frame, as given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Time
     - Event
   * - start of cycle 0
     - the previous result is loaded into data and valid rises for one
       cycle; every polarity switch opens
   * - middle of cycle 0
     - track rises (sampling switches close) and every bit is precharged
   * - start of cycle 3
     - sampling instant: track falls; the comparator makes the first
       decision in the second half of cycle 3
   * - middle of cycle 10 - k
     - the precharge switches of bit k open
   * - start of cycle 11 - k
     - bit k is shared across P and N with the polarity of the decision
       before it
   * - second half of cycles 3 to 11
     - the comparator evaluates, nine decisions in all

The comparator has 8.3 ns to resolve, and each bit has the first half of a
cycle, less the driver delay, to settle. The logic keeps every polarity
switch open for 8.3 ns before a precharge or sampling switch closes, and
each bit's precharge switches open half a cycle before it is shared.

5 Power-down and wake-up
========================

With en low every register of the logic is cleared at once: track, the
precharge and polarity controls, cmp_clk, data and valid go low, so no
path from vref to P, N or vss stays closed and only leakage flows. Entered
in the middle of a conversion, the 50 ns after en falls return charge to
the reference pin rather than draw it (section 3). The
sampling switches stay in their hold state, which keeps their boost
capacitors charged. The clock may keep running.

en is taken through a two-flop synchroniser, whose first stage takes the
falling clock edge. The first frame starts one cycle after the synchronised
edge, so the first sampling instant falls 75 to 91.7 ns after en rises at
any clock phase, and the array is precharged in that frame's own track
window. valid stays low until that first conversion is complete, so data
never carries a word from before power-down. The first conversion is
within 1 LSB of the steady-state code (row wakeup in section 3).

6 Input common-mode range
=========================

The input common mode must lie within 0.55 to 0.65 V. The comparator's
NMOS input pair is sized for the lower end at the slow corner, and the
common mode of P and N moves by under 1 mV over a conversion at slow, by
12 mV at typical and by 24 mV at fast (forced runs of the model and
agreement benches, CI a8e972e, with the landed comparator, extracted cdac). Outside the
range the comparator may not fire, the SR latch then keeps its last
decision, and the codes are unspecified. Nothing is stuck: a conversion at
0.30 V common mode followed by two at 0.60 V gives equal codes for the two
later conversions (``make cm-recovery`` at slow and typical, commit
8e038c7, extracted cdac: 0 LSB apart).

7 Codes beyond full scale
=========================

An input beyond full scale gives the end code of its sign, with no wrap.
The overrange bench converts 110 % of full scale (plus 0.88 V, 0.16 to
1.04 V a side), then minus 0.88 V, then 0 V, on transistors with the
extracted cdac. The table below gives its codes at slow (``make overrange
CORNER=slow`` at commit a8e972e).

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Input, differential
     - Code
   * - +0.880 V
     - 511
   * - -0.880 V
     - 0
   * - 0 V, next conversion
     - 255

Beyond full scale the residue keeps its sign through every decision,
because the bits still to come add up to less than the input left over, so
every decision repeats the first and the code stays at its end.

8 Stability and start-up
========================

No row of stability or start-up applies. The converter holds no feedback
amplifier and no bias network: the comparator and the sampling switches
are clocked and reset in every cycle, and the reference comes from the
pin. The only state kept across cycles is in the logic and in the boost
capacitors, which en clears or recharges.

9 Departures from the published design
======================================

The technique follows the 9-bit charge-sharing SAR ADC in 90 nm digital
CMOS of Craninckx and Van der Plas (ISSCC 2007), as described in
Fundamentals of A/D Converters and Their Design (lecture notes, Tokyo
Institute of Technology), section "Successive approximation ADC". The
departures from that description and their reasons are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Published design
     - siachargeshare
     - Reason
   * - Binary array precharged to VDD (Q_REF = sum of 2^i C_U VDD)
     - precharged from a separate reference pin, 1.00 V
     - The 1.2 V rail is shared with logic and varies by 10 %, and full
       scale follows the precharge voltage. A reference below VDD at every
       corner also lets a PMOS switch precharge plate a.
   * - 90 nm digital CMOS, 1 V
     - SG13G2 sg13_lv devices, 1.2 V nominal, 1.08 to 1.32 V
     - The process of this IP. A transmission gate does not close across
       the input range at 1.08 V, so the inputs take bootstrapped NMOS
       switches (section "Sample and hold" of the same notes), and the
       polarity switches are transmission gates with a long NMOS.
   * - 20 MS/s
     - 5 MS/s, 12-cycle frame of a 60 MHz clock
     - A synchronous frame with one clock cycle a decision, which the
       logic's bench, reset test and static timing can check. A
       self-timed bit clock is later work.
   * - 0.29 mW at 1 V and 20 MS/s, 65 fJ a conversion step
     - 0.27 mW at 1.2 V and 5 MS/s, 122 fJ a conversion step (31.0 fJ
       without the logic), typical
     - The logic's clock tree and registers at 60 MHz take most of the
       power; see section 3.
   * - no calibration named in the notes' description
     - no trim or calibration in use, long comparator input pair, a
       comparator tail that opens once the latch has decided
     - Offset moves the thresholds of the late decisions more than the
       first (about 0.29 LSB of mid-scale DNL a mV), so the pair is 100 um2
       a device for about 0.7 mV of offset sigma, and the tail's cut-off
       pays for the larger pair's charge. The comparator carries an offset
       trim, a ready output and an input short for the later self-timed and
       calibration modes, which the clocked mode ties off.

10 Plots
========

Figure 1 is the model's spectrum of a near-Nyquist sine at slow, Figure 2
its DNL and INL, Figure 3 the full scale of the drawn array against the
reference voltage, and Figure 4 the drawn cdac. Each plot names its
source and run. doc/plots.py makes Figures 1 to 3 from a sign-off run, and
layout/plot.py makes Figure 4 from the GDS. Figures 1 to 3 come from the
runs named in them, made before the comparator and the Cs trim of the
present design changed, and have not been redrawn since.

.. figure:: model_spectrum.png

   Figure 1: spectrum of a 4096-point coherent sine at -1 dBFS near
   Nyquist, model at slow, mismatch sample 1.

.. figure:: model_linearity.png

   Figure 2: DNL and INL from a fine ramp of the model (64 points an
   LSB, noise off), slow, mismatch sample 1.

.. figure:: full_scale_vref.png

   Figure 3: full scale of the extracted cdac against VREF, array bench at
   typical.

.. figure:: cdac_layout.png

   Figure 4: the drawn cdac, 19 columns of 16 unit cells with Cs either
   side (67,179 um2).
