# Reference buffer and bias generator

## Reference buffer

The 125 MHz sine from the pad is AC-coupled through a 4 pF MIM capacitor into a self-biased inverter. A res_high_po of about 10 kOhm from output to input holds the stage at its own trip point, so the sine crosses exactly where the gain is highest. When the sine starts, the input settles to its running bias with that resistor and the coupling capacitor. With 50 kOhm this took about 80 ns a time constant and moved the reference edges by about 90 ps over the first 300 ns, which the loop then had to track. With 10 kOhm the edges are within 0.5 ps of their final place about 100 ns after the sine starts, for 8% less slope at the first stage. A restoring inverter follows. The phase split drives `refclk` through one inverter and `refclkb` through an always-on pass gate, which matches the inverter delay. Two small cross-coupled inverters between the split nodes pull the two crossings together, and each output has its own driver scaled to its load.

| port | direction | function |
|---|---|---|
| refin | in | reference from the pad, 0.8 V peak-to-peak sine |
| refclk | out | CMOS clock in phase with refin |
| refclkb | out | complement of refclk |
| vdd, vss | supply | 1.8 V, ground |

We sized the first stage for the added jitter, not for speed. Its output noise over 100 kHz to 50 GHz from `.noise` at the self-biased point, divided by its slope at the crossing in the transient, gives the estimate below. The 50 Ohm source noise belongs to the reference and is left out. With half the first stage width the estimate was 0.39 ps, above the 0.35 ps budget, so the stage was doubled and the coupling capacitor raised from 2 pF to 4 pF to keep the input loss at 7%.

The testbench loads `refclk` with the real `pfd` (on its `ref` input) and the real `tspc2` (on `clk`), both from their own supply so that the supply current is the buffer alone. The sampler switches and pulser are a 40 fF switch gate (nfet_01v8, 31.5 um wide), and 50 fF of estimated wiring is added. `refclkb` carries the same 40 fF switch gate for the dummy sampler and 30 fF of estimated wiring. The 40 fF gate width was found with a charge measurement on the gate alone. Once `sspd` exists, its instance should replace the two switch gates.

Results at tt, 1.8 V, 27 °C (schematic, `mkdir -p /tmp/run_refbuf && cd /tmp/run_refbuf && ngspice -b /work/main/bench/refbuf_tb.sp > log.txt`):

| figure | refclk | refclkb | target |
|---|---|---|---|
| rise 20 to 80% | 59.4 ps | 64.1 ps | ≤80 ps |
| fall 80 to 20% | 45.6 ps | 44.4 ps | ≤80 ps |
| duty | 51.3% | 49.1% | 50 ± 5% |

| figure | value | target |
|---|---|---|
| skew, refclk rising to refclkb falling | 1 ps | low |
| first stage slope at the crossing | 3.09 V/ns | |
| added jitter, first stage (estimate) | 0.31 ps rms | ≤0.35 ps |
| supply current | 0.59 mA | |
| power | 1.06 mW | about 1.5 mW |

Note that without a reference every inverter settles at its trip point. The supply current then rises to 1.8 mA (operating point, schematic) and both outputs sit near 1.6 V. The PLL never runs in that state, but the start-up sequence should not rely on the clocks before the reference is present.

## Bias generator

A beta multiplier sets the current. The NMOS pair runs at a 1:4 width ratio (l 2 um) with a res_high_po of w 0.69 um, l 6.8 um in the source of the wide device, and a PMOS mirror (l 1 um) closes the loop at 25 uA a branch. Four PMOS outputs of twice the core width source 50 uA each.

| port | direction | function |
|---|---|---|
| en | in | high enables the core and every output |
| ivco, icml1, icml2, ihelp | out | 50 uA into the receiver's NMOS diode |
| vdd, vss | supply | 1.8 V, ground |

When `en` is low, a PMOS holds the mirror gate line at vdd and an NMOS holds the NMOS gate line at vss, so the outputs carry only leakage. The start-up detects a low NMOS gate line with a long, weak PMOS pull-up and an NMOS sense device, and then injects current from the PMOS gate line into the NMOS gate line. Once the core runs the sense node sits at 15 mV and the injection device is off. The pull-up is switched off by `en`, so the start-up draws nothing in the disabled state.

The testbench runs three copies of the cell. One has a steady supply with `en` toggled through 1 kOhm, and the other two have the supply ramped from 0 to 1.8 V in 1 us and in 100 us with `en` tied through 1 kOhm to the ramping supply. Each output feeds an nfet_01v8 diode of w 4 um, l 1 um.

Results at tt, 1.8 V, 27 °C (schematic, `mkdir -p /tmp/run_bias && cd /tmp/run_bias && ngspice -b /work/main/bench/bias_tb.sp > log.txt`):

| figure | value |
|---|---|
| ivco, icml1, icml2, ihelp | 49.3 uA each |
| receiver diode voltage | 0.90 V |
| supply current, enabled | 247 uA |
| power | 0.44 mW |
| output current with en low (sum of four) | 0.11 nA |
| supply current with en low | 0.12 nA |
| time to 90% after en rises | 129 ns |
| time to 90%, 1 us supply ramp | 0.97 us |
| time to 90%, 100 us supply ramp | 84.6 us |
| total output after each start (three cases) | 197.1 uA |

The output current follows the receiver voltage only weakly. In an operating-point run with one output held at 0.5 V and another at 0.9 V the two currents were 49.8 uA and 49.3 uA. We also ran the testbench on a copy of the cell without the injection device, and the core then stayed off in all three cases (2 pA an output). The start-up circuit is therefore what brings the core up, not leakage.

## Open items

- Only the typical corner was run. The ±20% current limit over corners and the refbuf edges, duty and skew at ss and ff are not verified yet. In this core the current varies roughly with the inverse square of the resistor, so the res_high_po corner is the first thing to check.
- The jitter figure is a first-stage estimate from one operating point. It does not include the later stages, which add little because their slopes are much steeper.
- The res_high_po sheet resistance measured here is about 370 Ohm per square (18.4 kOhm at w 0.35 um, l 17.5 um, heads included), not the 2 kOhm per square of the high-sheet poly. Every resistor in these two cells is sized from the measured value.
