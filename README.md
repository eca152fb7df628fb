# siachargeshare

siachargeshare is a 9-bit, 5 MS/s differential charge-sharing SAR ADC on IHP SG13G2 (sg13_lv devices and cap_cmim, 1.2 V supply). It is the burst-mode digitiser of a battery-powered signal chain. It draws no static current in power-down, and its first conversion after wake-up is valid.

The input is sampled by two bootstrapped switches onto the sampling capacitors Cs. A binary array of eight floating MIM capacitors (128 to 1 Cu) is precharged from the bench reference, each bit until half a cycle before it is shared. After each decision one capacitor is switched across the held nodes P and N with the polarity that the decision demands, so no reference buffer runs. A StrongARM comparator with an SR latch makes the nine decisions, and synthesisable SystemVerilog sequences the 12-cycle frame of a 60 MHz clock. Full scale is 1.60 V peak-to-peak differential for a 1.00 V reference, a design ratio of 1.60.

The sampling capacitors, the reference array and its switches (the cdac) are drawn by one gdstk script, checked by KLayout DRC and by LVS (Magic and netgen) through signoff, extracted, and simulated from that extraction in every converter bench.

## 1 Block diagram

```
 inp --[bootstrap]--+-- P ------------------+--[comparator: StrongARM + SR latch]--> decision
                    |                       |                                          |
                   Cs   [cdac: 8 floating caps,                                         v
                    |    precharge to vref,               [sar_control, SystemVerilog through
 inn --[bootstrap]--+-- N ------------------+    polarity switches]     d_cosim and Verilator]
                   Cs           ^ vref (bench reference)             |  track, pre[7:0], cmp_clk,
                                |                                    |  polp[7:0], poln[7:0]
                                +---- [array_driver] <---------------+  data[8:0], valid
```

The blocks and their files are listed below.

| Block | File | Content |
|---|---|---|
| bootstrap | cells/bootstrap.spice | bootstrapped NMOS sampling switch, used twice |
| cdac | cells/cdac.spice, layout/cdac.py | Cs of each side, the reference array, its precharge and polarity switches, and the script that draws them |
| array_driver | cells/array_driver.spice | true and complement gate drive of the cdac |
| comparator | cells/comparator.spice | StrongARM with a tail that opens once the latch has decided, output buffers, NAND SR latch, ready output, offset trim and input short |
| adc_core | cells/adc_core.spice | the analog core with the comparator clock buffer |
| adc | cells/adc.spice | adc_core and the control logic through d_cosim |
| sar_control | rtl/sar_control.sv | frame sequencer, enable synchroniser, per-bit precharge and result register |

The logic's ports are given in the table below. pre[k] precharges both plates of bit k (plate a to VREF, plate b to VSS) from the middle of cycle 0 to the middle of cycle 10 - k, half a cycle before the bit is shared at the start of cycle 11 - k.

| Port | Direction | Function |
|---|---|---|
| clk | in | 60 MHz clock |
| en | in | enable, asynchronous; low is power-down and clears every register |
| decision | in | SR latch output, high when P is above N |
| track | out | sampling switches closed, middle of cycle 0 to the start of cycle 3 |
| pre[7:0] | out | precharge of bit k |
| cmp_clk | out | comparator clock, high to evaluate, second half of cycles 3 to 11 |
| polp[7:0], poln[7:0] | out | bit k shared with plate a to P (polp) or to N (poln) |
| data[8:0], valid | out | offset-binary result and its strobe |

## 2 Results

The table below holds every row of the specification and the project's own rows. The figures were made by `.ci/run` on a clean clone of commit 75b7731 (2026-12-20), which ended SIGNOFF OPEN on signoff/siachargeshare.toml, with every failing item in signoff/pending, and SIGNOFF PASS on signoff/cdac.toml, exit 0, in 28.5 minutes on 8 cores and 11,805 s of CPU. In every converter bench the cdac is its extracted layout (capacitance only, merged fingers) and the bootstrap, array driver and comparator are schematics with estimated wire loads; the model rows take their parameters from the same netlists. Rows marked stretch gate nothing.

| Row | Limit | Figure | Corners run | Source |
|---|---|---|---|---|
| function_typical: SNDR, near-Nyquist sine, typical | at least 47 dB | 56.09 dB | typical | transistors, extracted cdac |
| function: SNDR, near-Nyquist sine | at least 47 dB | 55.14 dB slow, 56.09 dB typical, 54.19 dB fast | all three | transistors, extracted cdac |
| wakeup: first conversion after enable against the steady code | at most 1 LSB | 0 LSB at every corner | all three | transistors, extracted cdac |
| linearity: eight DC inputs, distance from the endpoint line | at most 2 LSB | 0.57 LSB slow, 0.43 LSB typical and fast | all three | transistors, extracted cdac |
| linearity_mismatch: the same, three fixed-seed mismatch samples | at most 2 LSB | 0.57, 0.57 and 0.57 LSB | slow | transistors, extracted cdac |
| full_scale: full scale against the design ratio to VREF | within 3 % | +0.29 % slow, -0.53 % typical, -1.74 % fast | all three | transistors, extracted cdac |
| comparator_delay: 0.5 mV resolved | at most 5 ns | 3.87 ns | slow | schematic with wire loads |
| powerdown_current: analog core with en low | at most 1 uA | 0.455 uA | fast | transistors, extracted cdac |
| supply_current: analog supply at 5 MS/s | at most 50 uA | 43.8 uA | typical | transistors, extracted cdac |
| sndr: SNDR of a 4096-point near-Nyquist sine, three fixed-seed samples | at least 47 dB | 54.51, 54.28 and 54.02 dB | slow | model |
| model_agreement: model codes against transistor codes, dc8 | at most 1 LSB | 1 LSB slow, 0 LSB typical and fast | all three | model and transistors |
| sndr_stretch (stretch) | at least 50 dB | 54.02 dB worst | slow | model |
| dnl_stretch (stretch) | at most 0.5 LSB | 0.16, 0.25 and 0.33 LSB | slow | model |
| logic_bench: failed checks of the logic bench | 0 | 0 | one run | RTL, Verilator |
| logic_reset: outputs unknown after en | 0 | 0 | one run | RTL, Icarus |
| setup_slack: worst setup slack, slow and fast, 5 % derate | at least 0 ns | 1.105 ns (slow) | one flow | routed netlist, OpenSTA |
| hold_slack: worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.114 ns (fast) | one flow | routed netlist, OpenSTA |
| route_violations: after detailed routing | 0 | 0 | one flow | OpenROAD |
| array_full_scale (drawn array alone, signoff/cdac.toml) | within 3 % | +0.22 % slow, -0.49 % typical, -1.67 % fast | all three | extracted cdac |
| comparator_offset (project): offset sigma, 20 fixed-seed samples | at most 1 mV | 0.620 mV | slow | schematic |
| trim_range, trim_step, trim_monotonic (project): comparator trim | at least 4 mV, at most 0.25 mV, 1 | 4.88 / 6.84 / 8.38 mV, 0.375 / 0.484 / 0.547 mV (missed), 1 | slow / typical / fast | schematic |
| ready_lag (project): ready after outp and outn settle | at least 0.2 ns | 0.385 / 0.345 / 0.329 ns | slow / typical / fast | schematic |
| zero_switch_capacitance, zero_switch_balance, zero_switch_leakage (project) | at most 0.5 fF, 0.01 fF, 10 pA | 0.160 fF, 0 fF, 1.82 pA | fast | schematic |
| bootstrap_vgs, bootstrap_vgd, bootstrap_vds (project): largest device voltage | at most 1.65 V | 1.41, 1.47 and 1.56 V | all three, 0.60 V | schematic |
| bootstrap_junction (project): most forward-biased junction | at least -0.2 V | -0.137 V | all three, 0.60 V | schematic |
| bootstrap_*_slow_common_mode (project): the same at 0.55 and 0.65 V | as above | vgs 1.28, vgd 1.18, vds 1.61 V, junction -0.143 V | slow | schematic |
| bootstrap_*_fast_common_mode (project): the same at 0.55 and 0.65 V, 85 C and -20 C | as above | vgs 1.42, vgd 1.47, vds 1.60 V, junction -0.121 V | fast | schematic |
| linearity_common_mode (project): dc8 at 0.55 V and 0.65 V common mode | at most 2 LSB | 0.71 LSB at worst (fast, 0.65 V) | slow, fast | transistors, extracted cdac |
| supply_current_common_mode (project): supply at 0.55 and 0.65 V common mode | at most 50 uA | 43.2 and 44.4 uA | typical | transistors, extracted cdac |
| supply_current_target (project, stretch): supply at 0.55, 0.60 and 0.65 V | at most 45 uA | 43.2, 43.8 and 44.4 uA | typical | transistors, extracted cdac |
| supply_current_corners (project, stretch) | at most 50 uA | 37.8 uA slow, 43.8 typical, 52.3 fast (missed at fast) | all three | transistors, extracted cdac |

The 1.65 V limit of the bootstrap rows is the SG13G2 Process Specification's rating of |VGS| for the thin-oxide devices (sections 2.1 and 2.2), held to gate-drain and drain-source as well. The kit rates no forward bias, and -0.2 V is where a junction passes under 25 pA per um on the fast models at 85 C.

The figures that no row judges are printed by the same benches, in the same run. The supply bench draws 15.06 uA from the reference pin at typical (reference charge, not supply current). The powerdown bench enters power-down halfway through a conversion. Over the 50 ns after en falls, the reference pin's current peaks at 1120.7 (out of the chip) uA at fast and returns 0.147 pC net to the pin, while the same window one frame earlier, in a conversion that goes on, peaks at 8262 uA and draws 2.95 pC. So the entry draws no charge from VREF through the array. Its peak is the gate edges of the switches coupling into the vref net, the same size as the negative peak of a normal frame (-1129 uA at fast). The wakeup bench measures 91.9 ns from en to the sampling instant at slow and 91.8 ns at typical and fast, with en 0.2 ns after a falling clock edge, the latest phase, and the first sample's held P - N lies within 0.030 LSB of the steady one at every corner. The sine bench finds at least 7.93 ns from a polarity switch opening to a precharge or sampling switch closing, and at least 7.33 ns from both precharge switches of a bit opening to its own polarity switches closing, at the switch gates, at all three corners.

### 2.1 Comparator

The comparator is a StrongARM with an NMOS input pair of 40 x 2.5 um a device (100 um2), a narrow tail switch, and a NAND SR latch behind output buffers. Its tail switch takes the clock only until the latch has decided, so the pair's channel never reaches its full charge and xn and xp stop short of vss. That cut about a third of the comparator's charge a decision and most of its slope over the input common mode, which paid for the larger pair. Its ports for the later modes are given in the table below. The clocked mode ties trim and zero low and leaves ready loaded but unused.

| Port | Direction | Function |
|---|---|---|
| ready | out | high once the latch has decided, low in reset; rises 0.33 to 0.39 ns after outp and outn have settled |
| trim[5:0] | in | offset trim: trim5 chooses the side, trim4 to trim0 switch binary PMOS capacitors onto son or sop; code zero loads neither side |
| zero | in | closes a 0.15 x 0.13 um NMOS from inp to inn |

The offset bench finds the trip point by bisection at the first decision (0.600 V common mode, after 3.5 cycles of reset) and at the last (0.595 V, one cycle after the decision before it), with the held P/N capacitance and the core's clock buffer. The trim bench searches the trip point at the last decision for trim codes 0, plus and minus 1, 15, 16 and 31, and prints the range each way from code zero, the largest step between codes one apart, and whether the trip point rises with the code. It also takes the open zero switch's capacitance and leakage from its operating point with the inputs 0.4 V either side of the common mode. The figures before and after the redesign are given below (schematic with wire loads).

| Figure | Landed comparator | Present comparator | Run |
|---|---|---|---|
| offset sigma, 20 samples at slow, the row's draw | 0.938 mV | 0.620 mV | CI 75b7731 |
| offset sigma, 20 samples at slow, second draw (`--seed 2`) | 1.022 mV | 0.647 mV | scratch run of f628bdf |
| 0.5 mV resolved at slow | 2.27 ns | 3.87 ns | CI 75b7731 |
| supply at typical, 0.55 / 0.60 / 0.65 V common mode | 46.65 / 48.08 / 49.54 uA | 43.19 / 43.77 / 44.36 uA | CI 75b7731 |
| trim range, shorter side, slow / typical / fast | | 4.88 / 6.84 / 8.38 mV | CI 75b7731 |
| largest trim step, slow / typical / fast | | 0.375 / 0.484 / 0.547 mV | CI 75b7731 |
| trim monotonic | | yes, at every corner | CI 75b7731 |
| ready after outp and outn, slow / typical / fast | | 0.385 / 0.345 / 0.329 ns | CI 75b7731 |
| open zero switch at fast: capacitance on each input, difference, leakage | | 0.160 fF, 0 fF, 1.82 pA | CI 75b7731 |

The figures of the landed comparator are those of the review of commit 8ebce79 (offset bench with both draws, supply bench over four frames at three common modes) and its clean-clone run. The offset samples change completely whenever devices are added to the cell, so successive versions drew unrelated samples (0.909, 0.771 and 0.620 mV on the row's draw), and an estimate from each device's threshold sensitivity and the kit's mismatch coefficients, about 0.7 mV, is the fairer guide to the geometry (doc/failures.rst, entry 39). The trim misses its 0.25 mV step at every corner (entry 40). Whether code zero adds at most 5 % to the delay and to the energy of a decision against the same cell without the trim has not been run. Both stand in signoff/pending.

### 2.2 Drawn array

The cdac is drawn from identical 12 x 8 um unit cells, each one 2 x 2 um reference capacitor over its own two-finger share of its bit's eleven switches, so a bit is exactly 2^k unit cells. Each cell is its own mirror image with P and N exchanged. The cells stand in a grid of 19 columns and 16 rows, shown in doc/cdac_layout.png (made by `python3 layout/plot.py build/gds/cdac.gds doc/cdac_layout.png`).

- Bits 7 to 4 fill 15 whole columns nested about bit 4's column in the middle (7 7 7 7 6 6 5 4 5 6 6 7 7 7 7), so each of them has its centroid at the centre of the grid.
- Bits 3 to 0 stand at the top of four short columns at the sides (3 and 1 on the left, 0 and 2 on the right), over feed cells that carry P, N, vss and vref. A column carries the control lines of one bit only, so these bits cannot share the middle, and their control lines leave over the top of the grid. Bit 3, the largest of them, has its centroid 108 um to the side of the centre and 32 um above it.
- Each column's plate straps run up over the grid to its bit's ties, plate b on Metal4 and plate a on Metal5, inner bits lowest, so no tie crosses another bit's column. A vss line runs either side of every tie, and vss on TopMetal1 runs between neighbouring columns, so plates of different bits couple by about 0.01 fF a pair of neighbouring cells (0.35 fF between bits 4 and 5 in all, against 16 fF between bits 7 and 6 along unshielded ties).
- Each tie runs on past its bit's outer columns until the bit carries as much strap and tie a unit as bit 7, with lengths trimmed once from the extraction.
- Cs (40 units of 8 x 8 um a side) stands in two blocks of alternate P and N columns either side of the grid, the right block the mirror image of the left, so Cs_P and Cs_N share the grid's centre line. Each block has a ring of dummy units on vss, and the 56 trim units of 2 x 2 um a side stand in the channel to the right of the grid.

The plan put each switch in a row along the grid's edge. The drawn array gives each unit its own share of the switches instead, because the switch row's wiring left 22 to 27 fF on each plate net that did not scale with the bit (doc/failures.rst, entries 22 and 29 record the cuts). The cell passes KLayout DRC and LVS through signoff, and its area is 67,179 um2.

The extraction (`make layout`, capacitance only, fingers merged) gives the plate-net capacitance below, the sum of every parasitic capacitor on the net. A least-squares fit over bits 0 to 7 gives 8.958 fF a unit and -0.03 fF fixed on plate a, and 8.242 fF a unit and +0.03 fF fixed on plate b, against a budget of 0.3 fF a net. P carries 2036 fF and N 2035 fF.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| plate a, fF a unit | 9.06 | 8.90 | 8.96 | 8.97 | 8.95 | 8.95 | 8.96 | 8.96 |
| plate b, fF a unit | 8.25 | 8.25 | 8.26 | 8.26 | 8.24 | 8.24 | 8.24 | 8.24 |

The array bench drives the extracted cdac with its array driver, comparator and bootstrap loads through forced polarity sequences, with every bit shared after its real wait, and finds each threshold from a pair of runs 2 LSB apart. Sign-off runs the two end thresholds, which give the full scale (row array_full_scale). `make array-carry CORNER=...` adds every threshold of the all-ones path and the major carries, 32 runs a corner, which sign-off ran until commit a4e34d1 (section 2.5). Their figures from the clean-clone run of a4e34d1, whose cdac is the present one, are given below, in LSB of the array's own full scale.

| Figure | slow | typical | fast |
|---|---|---|---|
| weight error of bit 7 | -0.11 | +0.05 | -0.02 |
| weight error of bit 6 | +0.11 | -0.04 | -0.05 |
| weight errors of bits 5 to 0 | -0.03 to +0.02 | -0.04 to +0.02 | -0.02 to +0.05 |
| DNL at codes 63/64 | -0.11 / -0.08 | -0.16 / -0.08 | -0.21 / -0.11 |
| DNL at codes 127/128 | +0.04 / -0.18 | -0.14 / -0.04 | -0.25 / -0.08 |
| DNL at codes 255/256 | -0.05 / -0.01 | -0.07 / -0.02 | -0.28 / -0.22 |
| DNL at codes 383/384 | -0.20 / +0.06 | -0.06 / -0.12 | -0.12 / -0.22 |
| full_scale_error_pct | -0.01 | -0.64 | -1.70 |

The array is meant to hold every major-carry DNL within 0.25 LSB. It does at slow and typical, and misses at fast by 0.03 LSB (code 255), which stands in signoff/pending. The schematic, which carries no wire load, gives -0.32 LSB at typical, -0.19 LSB at slow and -0.97 LSB at fast in the same bench (scratch run at commit e9c93b8, `signoff sim signoff/cdac.toml array --schematic`); what is known of the difference is in doc/failures.rst, entry 28. At slow, bit 7 shares with a time constant of about 1.35 ns and leaves about 0.46 mV of its step at the next decision (scratch transient of the array bench at slow). The attempts are recorded in doc/failures.rst, entries 20, 28 and 29.

### 2.3 Crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges: ss at 1.08 V and at 1.32 V, 85 C; ff at 1.08 V, 85 C and -20 C; ss transistors at 1.08 V, -20 C with the passives at bcs; ff transistors at 1.32 V, 85 C with the passives at wcs. Nothing stopped working and no row was missed there, so no crossing is a row of its own. The worst figures across the six crossings are given below. The array and dc8 runs used commit 8e038c7 (`signoff sim` with a scratch configuration of the six crossings, extracted cdac); the bootstrap, resolve and offset runs used the same bootstrap and comparator before the cdac was drawn, so the bootstrap bench's cdac load was then its schematic with wire loads.

| Bench | Worst at the crossings | Netlist |
|---|---|---|
| bootstrap | vgs 1.41 V, vgd 1.46 V, vds 1.54 V, junction -0.153 V | schematic, cdac schematic as load |
| resolve | 2.35 ns (ss, 1.08 V, 85 C) | schematic |
| offset, nominal | within 0.02 mV of zero | schematic |
| array | carry DNL -0.32 LSB (ff, 1.08 V, 85 C), full scale -2.37 % to +0.98 % | extracted cdac |
| dc8 | endpoint error 0.72 LSB, full scale -2.53 % to +1.12 % | extracted cdac |

### 2.4 Input common mode

The input common mode must stay within 0.55 to 0.65 V. dc8 at both ends of that range gives at most 0.71 LSB at slow and fast (row linearity_common_mode), so the measured range is at least 0.55 to 0.65 V. Outside it the comparator may not fire and codes are unspecified, but nothing sticks. `make cm-recovery` converts at 0.30 V common mode and then twice at 0.60 V, and prints the difference of the two later codes: 0 LSB at slow and at typical (`signoff sim ... cm_recovery --corner slow,typical` at commit 8e038c7, extracted cdac, outside CI), with codes of 319 at 0.30 V and then 319 and 319 at 0.60 V at slow, and 319, then 320 and 320, at typical.

### 2.5 Run time

Every simulation runs on one ngspice thread, so the sign-off's cost is its CPU time, and `.ci/run` prints the user and system time of everything it ran on its last lines. A time point of the whole converter costs about 15 ms, nearly all of it in the PSP models of its MOS devices, so a bench's cost is its time points. The clean-clone run of 75b7731 took 11,805 s of CPU (user and system) and 28.5 minutes on 8 cores, against 10,160 s for 8ebce79; the run of 141463d, with the same circuits and benches, took 10,869 s, so the figure moves by about 8 % between runs on this machine.

The CPU of each bench at each corner is given below. Each figure is the wall time of that single-thread run, from its deck's start to its log's last line, with the machine's cores all busy, so it bounds the run's CPU from above.

| Bench | slow | typical | fast | Other points | Time points a run |
|---|---|---|---|---|---|
| sine | 941 | 962 | 955 | | 55,700 to 58,500 |
| wakeup | 490 | 519 | 516 | | 29,000 to 30,300 |
| dc8 | 266 | 282 | 279 | slow samples 258 to 259 each; 0.55 and 0.65 V: 243 to 250 each | 15,100 to 15,900 |
| agreement (dc8 and the model's block runs) | 422 | 418 | 418 | | |
| model (block runs and long records) | 169 to 181 a sample | | | fault: 164 to 168 a sample | about 3,900 in the forced runs |
| supply | 55 | 63 | 56 | 0.55, 0.60, 0.65 V at typical: 64 to 67 each | 4,300 to 4,500 |
| powerdown | | | 99 | | 9,600 |
| offset (20 samples) | 51 to 56 a sample | | | | 15,200 to 15,400 |
| trim | 207 | 204 | 203 | | 62,100 to 63,300 |
| resolve | 28 | 27 | 28 | | 5,400 |
| bootstrap | 30 | 25 | 25 | slow 0.55, 0.65 V: 30, 32; fast 0.55, 0.65 V at 85 and -20 C: 25 to 29; fault: 24 to 30 | 7,450 to 7,530 |
| flow, logic | | 167, 32 | | logic fault: 27 | |
| drawn array (signoff/cdac.toml) | DRC 141, LVS 48, extraction 44, array bench 423 for three corners, layout fault 35 | | | | |

The times are seconds of wall time of each single-thread run of the clean-clone run of 75b7731 (clean-clone run of 141463d for the converter's runs, which are the same circuits and benches; their times agree within about 5 %), read from each run's deck and log.

Lifting the 0.2 ns step limit of the converter benches was tried (doc/failures.rst, entry 34). dc8, wakeup, supply and powerdown kept every figure at ngspice's own 1 ns limit on the circuits of 8ebce79, with a third fewer time points (dc8 about 9,950 points a run, wakeup 18,500), and one code of the sine at typical moved. With the present comparator dc8 at fast stopped again at that limit, so every converter bench holds its step to 0.2 ns, and the sign-off misses its aim of 7,200 s of CPU, which stands in signoff/pending. The supply bench now averages two frames instead of four (48.19 against 48.14 uA at typical at the 1 ns limit on 8ebce79), and the bootstrap bench runs seven frames instead of seventeen. The comparator grew from 35 to 83 devices with its ports and trim, which adds roughly 10 to 15 % to a time point of the whole converter.

Earlier runs of the whole `.ci/run` on a clean clone took 25.0 minutes on 8 cores (a8e972e) and 10,160 s of CPU (8ebce79). Every simulation of the converter has twice its bench's minutes (patience = 2 in signoff/siachargeshare.toml), since a machine a third slower once ran the wakeup bench at slow past its 10 minutes (doc/failures.rst, entry 33).

### 2.6 Converter model

siachargeshare/model.py steps through a conversion by charge conservation at P and N. The capacitance matrix over P, N and the two plates of each bit is read from the simulated netlist (the extracted cdac's wires as drawn, each MIM device at the value that the corner and the sample's draw give it). Unconnected plates are held at their precharge voltages; connecting bit k merges its plates with P and N with the polarity of the last decision, and the two node voltages follow from the conserved charges. Each decision compares P - N, plus comparator noise, with the offset at that decision's common mode. The held input carries the sampled error and kT/C noise.

Its parameters come from block simulations that the same bench makes, at its own corner and mismatch sample, through signoff's header and netlist (benches/model, siachargeshare/blocks.py). Every deck instantiates the comparator and the cdac first and in the same order, so they take the same mismatch draw in every deck. Every deck prints its devices' draws, and the bench stops if two decks differ.

| Parameter | Block run | Slow, sample 1 | Typical |
|---|---|---|---|
| capacitance matrix | the extracted netlist, MIM values from a short run | P and N 6.22 pF to fixed nets, 0.25 pF between them | 5.81 pF, 0.25 pF |
| switch capacitance of each bit, a plate | five forced runs: a pair 2 LSB apart on the path of code 257 and one run on that of code 254 (b8 = 0), each to the last decision, and one run on each of the paths of codes 511 and 0 that stops after bit 7; attenuation from sampled P - N to each decision | 114.4 fF (bit 7), 82.1 fF (bit 6) | 229.7 fF (bit 7) |
| plate voltages of each bit and polarity, and their slope with the joined node | the same runs, P - N and common mode after each bit, the slope fitted on the step in P - N of the two paths | slope -3.1 mV/V | slope -2.6 mV/V |
| comparator offset at the first and last decision's common mode | bisection of the comparator in the sample, at the forced runs' common modes | -0.45 mV at 0.597 V | -0.02 mV at 0.597 and 0.609 V |
| comparator noise, an estimate | .noise at the start of regeneration, over 1/(2 x integration time) | 159 uV rms | 185 uV rms |
| kT/C noise | Cs and P/N capacitance | 32 uV rms | 36 uV rms |
| sampled error against level and slope | bootstrap and cdac, nine frames of a near-Nyquist sine | delay -0.95 ns, gain error -0.08 % | delay -0.67 ns, gain error -0.10 % |

The switch capacitance of bits 7 to 4 is fitted from the pair's attenuation. That of bits 3 to 0 is extrapolated as bit 4's share a unit, because fitted from the pair it scattered from nothing to 3 fF on bit 0 while no threshold of the model moved by more than 1/64 LSB (doc/failures.rst, entry 38). Every bit is now shared onto P and onto N in the forced runs, so each bit's weight is measured in both polarities. The model's log gives each bit's weight in both polarities, its precharge voltages and the fit's residual, and the bench prints bit7_asymmetry_lsb (bit 7's weight with polp less that with poln) and weight_residual_max_lsb (the largest miss of the fitted model along any forced run). The weights of the runs below are from scratch runs of ec33d3f (slow, three samples, and the agreement bench at typical), before the comparator changed.

| Bit | slow, sample 1, polp / poln | slow, sample 3, polp / poln | typical, polp / poln | largest residual |
|---|---|---|---|---|
| 7 | 127.837 / 127.844 | 127.869 / 127.887 | 127.084 / 127.109 | 0.0116 |
| 6 | 63.860 / 63.879 | 63.788 / 63.804 | 63.468 / 63.481 | 0.0008 |
| 5 | 31.956 / 31.946 | 31.869 / 31.886 | 31.743 / 31.749 | 0.0004 |
| 4 | 15.959 / 15.948 | 15.953 / 15.965 | 15.902 / 15.905 | 0.0002 |
| 3 to 0 | 8.006, 4.005, 2.011, 1.010 / 8.018, 4.018, 2.010, 1.011 | 8.020, 4.017, 2.001, 1.013 / 8.013, 4.015, 2.002, 1.012 | 7.974, 3.995, 1.999, 1.006 / 7.976, 3.996, 2.000, 1.007 | 0.0006 |

Weights are in LSB at the sampled input, residuals in LSB over the three slow samples and typical. Bit 7's two polarities differ by 0.006 to 0.025 LSB, so the 0.2 to 0.45 LSB that its unmeasured polarity might have carried at code 255 is not there. The 1.1 to 2.8 mV between the precharge voltages of bits 6 to 0 came from reading them on two paths, and the slope that joined the paths on plate a alone had left bit 7 0.13 to 0.15 LSB off every forced run (entry 36).

The model bench then converts a 4096-point coherent sine at -1 dBFS in bin 1967 (2.401 MHz) and a noiseless ramp of 64 points an LSB, and prints sndr_db, dnl_max_lsb, inl_max_lsb and missing codes. The agreement bench runs dc8 on transistors and the model at the same eight inputs, each with that run's own blocks, and prints code_error_lsb; it also prints the model's SNDR, DNL and INL at its corner. Figures of the clean-clone run of 75b7731 are given below.

| Figure | slow, samples 1, 2, 3 | typical | fast |
|---|---|---|---|
| SNDR, model | 54.51, 54.28, 54.02 dB | 54.54 dB | 54.07 dB |
| largest DNL, model | 0.16, 0.25, 0.33 LSB | 0.18 LSB | 0.29 LSB |
| largest INL, model | 0.22, 0.24, 0.31 LSB | 0.22 LSB | 0.35 LSB |
| comparator offset in the sample | -0.30, -0.77, -1.14 mV | | |
| comparator noise at the comparator, an estimate | 98 uV rms | 110 uV rms | 128 uV rms |
| code error against dc8 on transistors | | 0 LSB | 0 LSB (slow 1 LSB) |

At slow the model gives 360 where the transistors give 359 at +0.3257 V, which meets model_agreement's 1 LSB exactly.

The comparator sees the whole held difference at the first decision and 0.53 of it at the last (forced runs at slow), so an offset moves the last decisions' thresholds about twice as far as the first's, about 0.29 LSB of mid-scale DNL a mV. The typical and fast columns and the slow code error come from the agreement bench, whose runs carry no mismatch.

### 2.7 Control logic and figure of merit

rtl/sar_control.sv counts the frame with a down-counter and loads data[8:0] and each half of polp/poln through a clock gate (rtl/clock_gate.sv, the kit's sg13g2_lgcp_1 in the flow), which clocks them in 1 and 5 cycles of 12. Every output that reaches the analog core comes straight from a register or from the two glitch-free gates (track and cmp_clk). Before the change was committed, the gated RTL gave the former RTL's outputs before and after every clock edge over 5,000,000 random cycles in Verilator and 300,000 in Icarus, with en falling at random phases (scratch runs).

The logic bench (tests/logic/logic_tb.sv, Verilator) wraps sar_control in a charge-sharing model of the converter and an ideal reference, and checks the frame at every edge, the codes of 294 inputs including both ends, mid-scale and 110 % of full scale, 49 wake-ups spread over the clock cycle and 35 conversions cut by en. The reset test (Icarus) counts unknown outputs at every edge after en first falls. In the clean-clone run of a8e972e: 0 failures in 9,325 frame samples and 0 unknowns in 1,190 checks.

The flow script (flow/flow.py) runs the kit's stock OpenROAD flow for ihp-sg13g2 with CORNERS = slow fast, the slow and fast Liberty files, a 5 % derate in the SDC and the items of `signoff help closing`, on one thread, and reads the routed timing with one corner loaded at a time: setup slack 1.105 ns at slow (1.252 ns at fast), hold slack 0.114 ns at fast (0.274 ns at slow), no routing violation, in 211 s. `make flow-power` reports the routed logic at typical (sg13g2_stdcell_typ_1p20V_25C) with the activity of the logic bench (about 23 us of conversions at 5 MS/s with one power-down) read into OpenSTA. At commit a8e972e it gives 199.0 uW in all: 72.8 uW in the clock network, 101.2 uW in the registers and 25.1 uW in the other logic, for 238 cells (42 flip-flops and 3 clock gates) on 18,303 um2 of die. The same report on the logic before the clock gating, with the same activity, gave 244.5 uW (58.5 uW clock, 165.8 uW registers) for 248 cells and 44 flip-flops (scratch run).

The figure of merit at 5 MS/s and typical is given below.

| Part | Power | Source |
|---|---|---|
| analog supply, 43.77 uA at 1.20 V | 52.5 uW | supply bench, transistors with the extracted cdac, CI 75b7731 |
| reference pin, 15.06 uA at 1.00 V | 15.1 uW | the same run |
| control logic | 199.0 uW | `make flow-power`, routed netlist with the logic bench's activity, a8e972e |
| total | 266.6 uW | |

With the model's SNDR at typical, 54.54 dB for a -1 dBFS sine near Nyquist (agreement bench, CI 75b7731), the effective number of bits is (54.54 - 1.76) / 6.02 = 8.77, and the figure of merit P / (2^ENOB f_s) is 122.3 fJ a conversion step, or 31.0 fJ without the logic. The logic has not changed since a8e972e. The logic's 60 MHz clock tree and registers take most of the power.

### 2.8 Sampling switch

The sampling switch's boost capacitor is 15 x 15 um (about 0.34 pF), so the top plate stays within 0.07 V of vdd at a 0.15 V input at ff, 1.32 V, -20 C, and XMt's source junction is no longer forward-biased by 0.2 V there (doc/failures.rst, entry 35). The bootstrap bench drives the switch pair on the extracted cdac with a 2.25 MHz full-scale sine over seven frames, phased so that the falls of track meet both peaks of the input and its steepest slope, and prints each device's largest voltages, the most forward-biased junction, the supply current and each sample's error. Its rows run at 0.60 V common mode at every corner, at 0.55 and 0.65 V at slow and fast, and at fast also at -20 C. The figures of the final cell are given below (scratch runs of 4754bf6, schematic switch on the extracted cdac, before the comparator changed, which the bench does not hold).

| Point | vgs, V | vgd, V | vds, V | junction, V |
|---|---|---|---|---|
| typical, 0.55 / 0.60 / 0.65 V | 1.293 / 1.312 / 1.355 | 1.338 / 1.337 / 1.336 | 1.510 / 1.560 / 1.591 | -0.107 / -0.104 / -0.104 |
| slow, 0.55 / 0.60 / 0.65 V | 1.194 / 1.231 / 1.271 | 1.178 / 1.177 / 1.176 | 1.497 / 1.555 / 1.610 | -0.143 / -0.137 / -0.138 |
| fast, 85 C, 0.55 / 0.60 / 0.65 V | 1.410 / 1.408 / 1.410 | 1.471 / 1.471 / 1.470 | 1.476 / 1.518 / 1.557 | -0.114 / -0.114 / -0.114 |
| fast, -20 C, 0.55 / 0.60 / 0.65 V | 1.424 / 1.424 / 1.424 | 1.460 / 1.459 / 1.457 | 1.520 / 1.559 / 1.601 | -0.121 / -0.112 / -0.112 |

The worst junction was -0.204 V before (ff, 1.32 V, -20 C, 0.55 V, XMt) and is now -0.143 V (slow, 0.55 V, XMi2p's drain, which track kicks above vdd as it falls). The larger capacitor raised the pair's supply current by 4 to 5 % (1.297 against 1.241 uA at typical) and the largest drain-source voltage from 1.51 V to 1.61 V (XMg1 at slow, 0.65 V), 40 mV inside the rating. vgs and vds are set by a spike of about 50 ps at the fall of track, and where the time steps land moves them by up to 15 mV between runs of the same phase. The seven-frame bench gave the same junction within 3.4 mV and vgd within 6 mV as the seventeen-frame bench it replaced (scratch runs), in 7,500 time points a run against 18,100. The sampled-error fit stays in the model's own sampling run, because seven frames give too few samples for its five terms.

## 3 Build and sign-off

The project needs the machine's `signoff` command, which is its sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. It also needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, a C++ compiler and Python 3. The Python packages are pinned in requirements.txt (numpy, gdstk and pytest), and matplotlib is needed for the plots only.

Two commands set up and run everything on a fresh machine. Each installs the pinned Python packages first, once for each change of requirements.txt, and `.ci/run` calls the same two after installing the Debian packages at the versions it names.

```
make test                                    # the tests (python3 -m pytest -q tests)
make signoff                                 # build, then sign off every configuration side by side
```

`make signoff` builds the control logic, the drawn cdac and its merged extraction (`make build`), then runs `signoff run` on signoff/siachargeshare.toml (the converter, every bench at its corners) and signoff/cdac.toml (the drawn array: DRC, LVS, extraction, array bench) side by side, each into build/signoff-NAME.log, and prints both logs. The converter takes one job more than the machine has cores, nine at most, and the drawn array one. It exits non-zero when either sign-off fails.

One bench at one corner, while designing:

```
make sim BENCH=dc8 CORNER=slow
signoff sim signoff/siachargeshare.toml model --corner slow --samples 3
```

The other targets are listed below. The GDS, the extraction and the flow's output stay in build/ and are never committed.

| Target | Job |
|---|---|
| `make layout` | the GDS and the merged extraction, part of `make build` |
| `make tables` | the sizing tables of tables/, from the kit's models at the three corners |
| `make logic` | the logic bench (Verilator) and the reset test (Icarus) |
| `make logic-vcd VCD=file` | the logic bench's activity as a VCD, for the power report |
| `make flow` | the OpenROAD flow of sar_control at slow and fast, with its slack and violations |
| `make flow-power` | the routed logic's power at typical with the logic bench's activity |
| `make array-carry CORNER=c` | the array bench with the bit weights and major carries (32 runs) |
| `make overrange CORNER=c` | 110 % of full scale in each sign, then mid-scale |
| `make cm-recovery CORNER=c` | a conversion at 0.30 V common mode, then two at 0.60 V |
| `python3 doc/plots.py ...` | the datasheet's plots from a sign-off run |

Four planted faults check that the sign-off catches a designer's slip, each a patch in tests/cases/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| bootstrap_well_on_vdd | nwell of the top-plate switch tied to vdd | row bootstrap_junction |
| comparator_pair_width | one device of the comparator's input pair at half width | row sndr (model) |
| logic_valid_on_first_frame | valid loaded from the frame start, so it strobes before the first conversion | row logic_bench |
| layout_bit6_column_to_bit5 | one column of bit 6 drawn as bit 5 | LVS (signoff/cdac.toml) |

## 4 Tests

`make test` runs the tests.

The tests hold the measurement code (code extraction, endpoint fit, FFT SNDR, switch gaps, trip points, the array thresholds, weights and carry DNL), the bench post-processing, the readers of the model's block runs and the model itself to known answers, and hold garbled or missing input to a clear error. The model's tests give the ideal transfer from ideal parameters, 0.26 LSB of mid-scale DNL from 1 mV of comparator offset, the DNL of a known weight error of bit 7 and of bit 0, a full scale that follows the precharge voltage, and the parameters of a known converter back from its own forced runs. The logic bench and the reset test run in the sign-off (bench logic).

## 5 Open items

Every item that is not met or not built yet stands in signoff/pending, which `.ci/run` prints. Every row of the specification is met. The converter's sign-off ends SIGNOFF OPEN, because one project row and one planted fault fail and stand in the list, and the drawn array's ends SIGNOFF PASS. The open items are listed below.

- The comparator trim's largest step is 0.375 to 0.547 mV against 0.25 mV (row trim_step). Its smallest capacitor unit alone is about 0.3 mV at fast, so a smaller element is needed (doc/failures.rst, entry 40). No row of the clocked mode uses the trim.
- The planted fault comparator_pair_width is not caught by the sign-off's rule. With one input device at half width the model's sampling deck finds no operating point in one of the three samples, so row sndr has no value there, while the other two give 46.89 and 46.81 dB (entry 44).
- Whether trim code zero adds at most 5 % to the comparator's delay and energy a decision, against the same cell without the trim, has not been run.
- The sign-off took 10,869 s of CPU against the 7,200 s it is meant to take, about 91 minutes of CI's 120 on a 2-core machine (section 2.5, entries 34 and 43).
- The drawn array's major-carry DNL is meant to stay within 0.25 LSB, and reached 0.28 LSB at fast (code 255, `make array-carry`, section 2.2), a figure from before the comparator and the Cs trim changed that has not been rerun (entries 20, 28 and 29).
- The supply current at fast is 52.3 uA, where only the stretch row holds it (50 uA is the specification's limit at typical).

## 6 Documents

The documents of the design are listed below.

| File | Content |
|---|---|
| doc/datasheet.rst | the converter's datasheet: pins, electrical characteristics with every row of the specification, timing, power-down, ranges and the departures from the published design |
| doc/design_review.rst | review cases of the plan, of the first cut, of the per-bit precharge and of the model and logic, their fixes and the runs that cover them |
| doc/failures.rst | design failures met while building the converter, with cause and fix, and the attempts at a missed target |
| doc/*.png | the datasheet's plots, made by doc/plots.py, and the drawn cdac, made by layout/plot.py |
| tables/ | gm/ID, switch on-resistance and inverter delay at the three corners, generated by tools/tables.py |
