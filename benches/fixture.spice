* ------------------------------------------------------------------------------
* fixture.spice     supplies, reference, clock and loads of the converter
* ------------------------------------------------------------------------------

* The deck sets fclk and drives inp, inn and en_s. Every deck holds its time
* step to 0.2 ns. At ngspice's own 1 ns limit, runs at fast stopped with
* timestep too small in the middle of a near-metastable decision, where a
* PSP transistor kept asking for limiting in every Newton iteration.

.include $ROOT/cells/adc_core.spice
.include $ROOT/cells/adc.spice
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* supplies
Vdd   vdd 0 {vdd}
Vss   vss 0 0

* reference: bench source, 10 ohm, 10 nF at the pin
* The capacitor carries 0.1 ohm of series resistance, as a ceramic part has.
* With a bare 10 nF on the pin, long runs stopped with timestep too small,
* trouble with node vref_pin.
Vref  vref_s 0 {vref}
Rref  vref_s vref_pin 10
Resr  vref_pin vref_c 0.1
Cref  vref_c vss 10n
Viref vref_pin vref 0

* clock and enable, 50 ohm sources
Vclk  clk_s 0 pulse(0 {vdd} 0 100p 100p {0.5 / fclk - 100p} {1 / fclk})
Rclk  clk_s clk 50
Ren   en_s en 50
Cclk  clk vss 2f
Cen   en vss 2f

* converter
Xadc  inp inn vref clk en vdd vss d8 d7 d6 d5 d4 d3 d2 d1 d0 valid adc

* output loads
Cd8   d8 vss 5f
Cd7   d7 vss 5f
Cd6   d6 vss 5f
Cd5   d5 vss 5f
Cd4   d4 vss 5f
Cd3   d3 vss 5f
Cd2   d2 vss 5f
Cd1   d1 vss 5f
Cd0   d0 vss 5f
Cval  valid vss 5f

* start-up state
* The transient starts from uic with the reference pin charged and the
* comparator latch set, because the operating point of the powered-down
* converter, with P, N and every plate floating, does not converge.
.ic v(vref_pin)={vref} v(vref_c)={vref} v(vref)={vref} v(xadc.decision)=0 v(xadc.xcore.decision_b)={vdd}
