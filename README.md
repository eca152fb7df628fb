# siachargeshare

siachargeshare is a 9-bit, 5 MS/s differential charge-sharing SAR ADC on IHP SG13G2 (sg13_lv devices and cap_cmim, 1.2 V supply). It is the burst-mode digitiser of a battery-powered signal chain. It draws no static current in power-down, and its first conversion after wake-up is valid.

The input is sampled by two bootstrapped switches onto the sampling capacitors Cs. A binary array of eight floating MIM capacitors (128 to 1 Cu) is precharged from the bench reference while the input is tracked. After each decision one capacitor is switched across the held nodes P and N with the polarity that the decision demands, so no reference buffer runs. A StrongARM comparator with an SR latch makes the nine decisions, and synthesisable SystemVerilog sequences the 12-cycle frame of a 60 MHz clock. Full scale is 1.60 V peak-to-peak differential for a 1.00 V reference, a design ratio of 1.60.

## 1 Block diagram

```
 inp --[bootstrap]--+-- P ------------------+--[comparator: StrongARM + SR latch]--> decision
                    |                       |                                          |
                   Cs   [cdac: 8 floating caps,                                         v
                    |    precharge to vref,               [sar_control, SystemVerilog through
 inn --[bootstrap]--+-- N ------------------+    polarity switches]     d_cosim and Verilator]
                   Cs           ^ vref (bench reference)             |  track, pre, cmp_clk,
                                |                                    |  polp[7:0], poln[7:0]
                                +---- [array_driver] <---------------+  data[8:0], valid
```

| Block | File | Content |
|---|---|---|
| bootstrap | cells/bootstrap.spice | bootstrapped NMOS sampling switch, used twice |
| cdac | cells/cdac.spice | Cs of each side, the reference array, precharge and polarity switches |
| array_driver | cells/array_driver.spice | true and complement gate drive of the cdac |
| comparator | cells/comparator.spice | StrongARM, output buffers and NAND SR latch |
| adc_core | cells/adc_core.spice | the analog core with the comparator clock buffer |
| adc | cells/adc.spice | adc_core and the control logic through d_cosim |
| sar_control | rtl/sar_control.sv | frame sequencer, enable synchroniser and result register |

## 2 Results

The table below holds every row of the specification. Each figure comes from the schematic netlists of the four analog blocks with estimated wire loads, the control logic through d_cosim, and the corners of signoff/siachargeshare.limits.toml. It was made by `signoff run signoff/siachargeshare.toml`, run by `.ci/run` on a clean clone of the design as committed here (2026-12-19; only this README changed after it), which ended SIGNOFF OPEN. A row listed as open stands in signoff/pending with its reason.

| Row | Limit | Figure, worst corner first | Corners run | Netlist |
|---|---|---|---|---|
| function_typical: SNDR, near-Nyquist sine, typical | at least 47 dB | 52.91 dB | typical | schematic |
| function: SNDR, near-Nyquist sine | at least 47 dB | 51.93 dB slow, 52.91 dB typical, 54.25 dB fast | all three | schematic |
| wakeup: first conversion after enable against the steady code | at most 1 LSB | 1 LSB slow, 0 typical, 0 fast | all three | schematic |
| linearity: eight DC inputs, distance from the endpoint line | at most 2 LSB | 0.86 LSB fast, 0.71 typical, 0.57 slow | all three | schematic |
| full_scale: full scale against the design ratio to VREF | within 3 % | -0.53 % slow, -0.12 % typical, +0.29 % fast | all three | schematic (the row asks for the extracted array, open) |
| comparator_delay: 0.5 mV resolved | at most 5 ns | 1.33 ns | slow | schematic with wire loads |
| powerdown_current: analog core with en low | at most 1 uA | 0.227 uA | fast | schematic (the row asks for the extracted array, open) |
| supply_current: analog supply at 5 MS/s | at most 50 uA | 21.1 uA | typical | schematic |
| sndr, sndr_stretch, dnl_stretch, model_agreement | model rows | not measured, the model is not built yet (open) | | |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | logic rows | not measured, not built yet (open) | | |

The figures that no row judges are printed by the same benches. At typical the supply bench draws 8.52 uA from the reference pin (the reference charge, which is not supply current). The powerdown bench enters power-down halfway through a conversion, and the peak current at the reference pin is 140 uA at fast. The wakeup bench measures 91.9 ns from en to the sampling instant at slow and 91.8 ns at typical and fast, with en 0.2 ns after a falling clock edge, the latest phase. The sine bench finds at least 8.14 ns from a polarity switch opening to precharge or track closing, and at least 16.66 ns from precharge opening to a polarity switch closing, at the switch gates, at all three corners.

Full scale is trimmed with the count of 2 x 2 um units in Cs (35 a side). At typical the ratio of full scale to the reference is 1.598, against the design ratio of 1.60.

The input common mode must stay within 0.55 to 0.65 V. Outside it the comparator may not fire and codes are unspecified, but nothing sticks. `make cm-recovery` converts at 0.30 V common mode and then twice at 0.60 V, and prints the difference of the two later codes. It was 0 LSB at slow and at typical (`signoff sim ... cm_recovery`, schematic), after a first code of 318 and 322 at 0.30 V against 320 and 321 at 0.60 V.

### 2.1 Run time

CPU time of one conversion, from ngspice's analysis time of the supply bench over 4.6 frames (`signoff sim ... supply`, schematic, one ngspice thread, four runs sharing the machine): 16.7 s at typical and 17.5 s at slow. The extracted array is not drawn yet, so its run time is not known. The longest run is the sine bench at slow, with every bench sharing 8 cores: 463 s of wall time in the sign-off run above and 567 s in a second `.ci/run` on a clean clone, which gave the same figures. The whole of `.ci/run` took 8.1 and 10.0 minutes in those two runs.


## 3 Build and sign-off

The project needs the machine's `signoff` command, which is its sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. It also needs ngspice 45 with d_cosim, Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and a C++ compiler, and Python 3 with numpy and pytest. `.ci/run` installs the Debian and Python packages at the versions it names.

```
make build                                   # control logic, Verilator through ngspice vlnggen
signoff run signoff/siachargeshare.toml      # sign-off, every bench at its corners
```

One bench at one corner, while designing:

```
make sim BENCH=dc8 CORNER=slow
```

Other targets are `make tables` (the sizing tables of tables/, from the kit's models at the three corners) and `make cm-recovery` (a conversion at 0.30 V common mode, then two at 0.60 V).

## 4 Tests

```
make test                                    # python3 -m pytest -q tests
```

The tests hold the measurement code (code extraction, endpoint fit, FFT SNDR, switch gaps) and the bench post-processing to signals with known answers, and hold garbled or missing input to a clear error.

## 5 Open items

Every item that is not met or not built yet stands in signoff/pending, which `.ci/run` prints. In short, the Python model of the converter (rows sndr, model_agreement and the two stretch rows), the logic bench, the reset test and the OpenROAD flow of the control logic, the drawn cdac with its configuration of kind analog, the four planted faults and the datasheet are not built yet. Until the cdac is drawn, the rows full_scale and powerdown_current, which the specification sets on the extracted array, are judged on the schematic.

## 6 Documents

| File | Content |
|---|---|
| doc/design_review.rst | review cases of the plan, their fixes and the runs that cover them |
| doc/failures.rst | design failures met while building the converter, with cause and fix |
| tables/ | gm/ID, switch on-resistance and inverter delay at the three corners, generated by tools/tables.py |
