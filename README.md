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

RESULTS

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
