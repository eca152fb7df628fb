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
| comparator | cells/comparator.spice | StrongARM, output buffers and NAND SR latch |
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

The table below holds every row of the specification and the project's own rows. The figures were made by `.ci/run` on a clean clone of commit e9c93b8 (2026-12-20). Commit a4e34d1 then wrote the MIM units merged in the simulated netlist (section 2.5); its own clean-clone run gave the same figures within 0.01 LSB, 0.02 uA, 0.001 V and 0.001 %, except linearity_mismatch, whose new draws gave 0.71, 0.43 and 0.43 LSB, and only documents changed after it, which ran `signoff run` on both configurations: signoff/siachargeshare.toml ended SIGNOFF OPEN and signoff/cdac.toml SIGNOFF PASS. In every converter bench the cdac is its extracted layout (capacitance only, merged fingers) and the bootstrap, array driver and comparator are schematics with estimated wire loads. A row listed as open stands in signoff/pending with its reason.

| Row | Limit | Figure | Corners run | Netlist |
|---|---|---|---|---|
| function_typical: SNDR, near-Nyquist sine, typical | at least 47 dB | 55.53 dB | typical | extracted cdac |
| function: SNDR, near-Nyquist sine | at least 47 dB | 54.30 dB slow, 55.53 dB typical, 56.31 dB fast | all three | extracted cdac |
| wakeup: first conversion after enable against the steady code | at most 1 LSB | 0 LSB at every corner | all three | extracted cdac |
| linearity: eight DC inputs, distance from the endpoint line | at most 2 LSB | 0.43 LSB at every corner | all three | extracted cdac |
| linearity_mismatch: the same, three fixed-seed mismatch samples | at most 2 LSB | 0.43, 0.43 and 0.43 LSB | slow | extracted cdac |
| full_scale: full scale against the design ratio to VREF | within 3 % | -0.12 % slow, -0.53 % typical, -1.74 % fast | all three | extracted cdac |
| comparator_delay: 0.5 mV resolved | at most 5 ns | 2.27 ns | slow | schematic with wire loads |
| powerdown_current: analog core with en low | at most 1 uA | 0.431 uA | fast | extracted cdac |
| supply_current: analog supply at 5 MS/s | at most 50 uA | 48.1 uA | typical | extracted cdac |
| array_full_scale (drawn array alone, signoff/cdac.toml) | within 3 % | -0.01 % slow, -0.64 % typical, -1.70 % fast | all three | extracted cdac |
| comparator_offset (project): offset sigma, 20 fixed-seed samples | at most 1 mV | 0.938 mV | slow | schematic |
| bootstrap_vgs, bootstrap_vgd, bootstrap_vds (project): largest device voltage | at most 1.65 V | 1.41, 1.43 and 1.49 V | all three | schematic |
| bootstrap_junction (project): most forward-biased junction | at least -0.2 V | -0.160 V | all three | schematic |
| linearity_common_mode (project): dc8 at 0.55 V and 0.65 V common mode | at most 2 LSB | 0.71 LSB at worst (fast, 0.65 V) | slow, fast | extracted cdac |
| supply_current_corners (project, stretch) | at most 50 uA | 40.2 uA slow, 48.1 typical, 58.0 fast (missed at fast) | all three | extracted cdac |
| sndr, sndr_stretch, dnl_stretch, model_agreement | model rows | not measured, the model is not built yet (open) | | |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | logic rows | not measured, not built yet (open) | | |

The 1.65 V limit of the bootstrap rows is the SG13G2 Process Specification's rating of |VGS| for the thin-oxide devices (sections 2.1 and 2.2), held to gate-drain and drain-source as well. The kit rates no forward bias, and -0.2 V is where a junction passes under 25 pA per um on the fast models at 85 C.

The figures that no row judges are printed by the same benches, in the same run. The supply bench draws 15.1 uA from the reference pin at typical (reference charge, not supply current). The powerdown bench enters power-down halfway through a conversion, and the peak current at the reference pin is 1110 uA at fast; its cause has not been examined. The wakeup bench measures 91.9 ns from en to the sampling instant at slow and 91.8 ns at typical and fast, with en 0.2 ns after a falling clock edge, the latest phase; the first sample's held P - N lies within 0.040 LSB of the steady one at every corner. The sine bench finds at least 7.91 ns from a polarity switch opening to a precharge or sampling switch closing, and at least 7.32 ns from both precharge switches of a bit opening to its own polarity switches closing, at the switch gates, at all three corners.

### 2.1 Comparator offset

The offset bench finds the comparator's trip point by bisection at the first decision (0.600 V common mode, after 3.5 cycles of reset) and at the last (0.595 V, one cycle after the decision before it), with the held P/N capacitance and the core's clock buffer. Over 20 fixed-seed mismatch samples at slow the sigma is 0.938 mV (0.932 mV at the first decision, 0.938 mV at the last), schematic, same run.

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

The array bench drives the extracted cdac with its array driver, comparator and bootstrap loads through forced polarity sequences, with every bit shared after its real wait, and finds each threshold from a pair of runs 2 LSB apart. Its figures in the same run are given below, in LSB of the array's own full scale.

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

The array is meant to hold every major-carry DNL within 0.25 LSB. It does at slow and typical, and misses at fast by 0.03 LSB (code 255). The schematic, which carries no wire load, gives -0.32 LSB at typical, -0.19 LSB at slow and -0.97 LSB at fast in the same bench (scratch run at commit e9c93b8, `signoff sim signoff/cdac.toml array --schematic`); what is known of the difference is in doc/failures.rst, entry 28. At slow, bit 7 shares with a time constant of about 1.35 ns and leaves about 0.46 mV of its step at the next decision (scratch transient of the array bench at slow). The attempts are recorded in doc/failures.rst, entries 20, 28 and 29.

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

CPU time of the supply bench (4.6 frames at typical, one ngspice thread, `/usr/bin/time` on `signoff sim` at commit 8e038c7, with other simulations sharing the machine): 184.3 s on the extracted cdac against 141.2 s with `--schematic` (the cdac schematic without wire loads), so about 40 s and 31 s a conversion. The same bench took 96.6 s and 74.5 s on the earlier array in an earlier session. Two array benches at typical, run side by side here on the earlier array's extraction and on the present one, had each finished 14 of their 32 runs after five minutes, so the difference is the machine's. The whole of `.ci/run` took 29.9 minutes in the run above, on its own on the 8 cores, and 25.8 minutes for commit 8e038c7, which drove the complements of bits 4 to 0 from the true output and ran the same benches; the margin to 30 minutes is thin on this machine. A third clean-clone run, of commit 6fb57ae (documents only after e9c93b8), took 30.3 minutes, over the limit. layout/merge.py now writes the MIM units of each bit and each size on each side of Cs as one device with the same area and perimeter, which removes 435 internal nodes, and the clean-clone run of a4e34d1 took 27.4 minutes (sine runs 910 to 940 s, converter spec check 1429 s, array spec check 1306 s). The longest items were the three sine runs, 1013 to 1060 s each, and the drawn array's spec check, three array benches in 1474 s of wall time on two cores, beside the converter's 1590 s on six. KLayout DRC of the array took 89 s on one thread.


## 3 Build and sign-off

The project needs the machine's `signoff` command, which is its sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. It also needs ngspice 45 with d_cosim, Verilator, Magic, netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and a C++ compiler, and Python 3 with numpy, gdstk and pytest. `.ci/run` installs the Debian and Python packages at the versions it names.

```
make build                                   # control logic, drawn cdac and its merged extraction
signoff run signoff/siachargeshare.toml      # the converter, every bench at its corners
signoff run signoff/cdac.toml                # the drawn array: DRC, LVS, extraction, array bench
```

One bench at one corner, while designing:

```
make sim BENCH=dc8 CORNER=slow
```

Other targets are `make layout` (the GDS and the merged extraction, part of `make build`), `make tables` (the sizing tables of tables/, from the kit's models at the three corners) and `make cm-recovery` (a conversion at 0.30 V common mode, then two at 0.60 V). The GDS and the extraction stay in build/ and are never committed.

Two planted faults check that the sign-off catches a designer's slip. tests/cases/faults/bootstrap_well_on_vdd.patch ties the nwell of the top-plate switch to vdd, which row bootstrap_junction catches. tests/cases/faults/layout_bit6_column_to_bit5.patch draws one column of bit 6 as bit 5, which LVS catches.

## 4 Tests

```
make test                                    # python3 -m pytest -q tests
```

The tests hold the measurement code (code extraction, endpoint fit, FFT SNDR, switch gaps, the array thresholds, weights and carry DNL) and the bench post-processing to signals with known answers, and hold garbled or missing input to a clear error.

## 5 Open items

Every item that is not met or not built yet stands in signoff/pending, which `.ci/run` prints. In short, the Python model of the converter (rows sndr, model_agreement and the two stretch rows), the logic bench, the reset test and the OpenROAD flow of the control logic, the planted fault that moves a model figure, the planted logic fault and the datasheet are not built yet. The supply current exceeds 50 uA at fast (58.0 uA), where no row holds it, and the drawn array's major-carry DNL misses its 0.25 LSB target at fast by 0.03 LSB (section 2.2).

## 6 Documents

The documents of the design are listed below.

| File | Content |
|---|---|
| doc/design_review.rst | review cases of the plan, of the first cut and of the per-bit precharge, their fixes and the runs that cover them |
| doc/failures.rst | design failures met while building the converter, with cause and fix, and the attempts at a missed target |
| doc/cdac_layout.png | the drawn cdac, made by layout/plot.py |
| tables/ | gm/ID, switch on-resistance and inverter delay at the three corners, generated by tools/tables.py |
