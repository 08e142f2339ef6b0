# Reference buffer and bias generator

## Reference buffer

The 125 MHz sine from the pad is AC-coupled through a 4 pF MIM capacitor into a self-biased inverter. A res_high_po of about 10 kOhm from output to input holds the stage at its own trip point, so the sine crosses exactly where the gain is highest. When the sine starts, the input settles to its running bias with that resistor and the coupling capacitor. With 50 kOhm this took about 80 ns a time constant and moved the reference edges by about 90 ps over the first 300 ns, which the loop then had to track. With 10 kOhm the edges are within 0.5 ps of their final place about 100 ns after the sine starts, for 8% less slope at the first stage.

Two restoring inverters follow, and the phase split takes the falling edge of the second. It drives `p` through an inverter and `q` through an always-on pass gate, and two small cross-coupled inverters pull their crossings together. Each side then has a pre-driver (14/28 um) and an output driver, with a cross-coupled pair of half the pre-driver's size between the two pre-driver outputs. `refclk` is driven from `pm` and `refclkb` from `qm`.

`refclkb` drives the sampler's main switch gates through the detector's 58 Ohm gate resistor, with no stage in between, so the sampling edge and the `refclk` pin where the phase is read leave the same pair of nodes. Its driver (40/80 um) gives gate falls of at most 30 ps at every corner and temperature end. `refclk`'s driver has the same input load, split as 24/96 um, which with the gate resistor puts the zero-charge phase of the detector near the `refclk` edge.

We kept the skew between the two outputs low in three ways:
- Each side's sampling edge passes one NMOS pull and one PMOS pull after the split (`refclk` rises through the pre-driver's NMOS and the driver's PMOS, the gates fall through the pre-driver's PMOS and the driver's NMOS), so the skew does not follow the ratio of the two over corners.
- The pre-drivers' cross-coupled pair holds `pm` and `qm` together. Without it the skew moved 20 ps from -40 to 125 C at ss.
- The pass gate sits on the `refclkb` side, where its delay, shorter when hot than the inverter's, offsets part of the output stages' drift.

| port | direction | function |
|---|---|---|
| refin | in | reference from the pad, 0.8 V peak-to-peak sine |
| refclk | out | CMOS clock in phase with refin, to the PFD, the logic clock buffer, the pulser and the dummy sampler |
| refclkb | out | complement of refclk, to the main sampler's switch gates |
| vdd, vss | supply | 1.8 V, ground |

We sized the first stage for the added jitter, not for speed. Its output noise over 100 kHz to 50 GHz from `.noise` at the self-biased point, divided by its slope at the crossing in the transient, gives the estimate below. The 50 Ohm source noise belongs to the reference and is left out. With half the first stage width the estimate was 0.39 ps, above the 0.35 ps budget, so the stage was doubled and the coupling capacitor raised from 2 pF to 4 pF to keep the input loss at 7%.

The testbench (`bench/refbuf_tb.sp`, bench `refbuf`) loads both outputs with their real next stages: the whole `sspd` with the tank at rest, the pump enabled at trim code 8 and vtune held at 0.9 V, the `pfd` on its `ref` input, and `clkbuf` with its `tspc2`. The loads run from their own supply, so the supply current is the buffer alone, and 50 fF and 30 fF of estimated wiring sit on `refclk` and `refclkb`. The deck takes the corner's temperature. It reads the edges after 150 ns and the gate skew as the main switch gates' 50% fall (`track` inside `sspd`) less `refclk`'s 50% rise.

Results from the schematic, `signoff sim signoff/rastank.toml refbuf --corner tt,ss,ff --at temp=-40,125` and at tt and 27 °C (ss at 1.71 V, ff at 1.89 V), run on a private copy of the cells before they were put in place:

| figure | tt 27 °C | tt -40 / 125 °C | ss -40 / 125 °C | ff -40 / 125 °C | target |
|---|---|---|---|---|---|
| refclk rise 20 to 80% (ps) | 22.3 | 21.0 / 25.0 | 25.2 / 28.6 | 18.4 / 22.4 | at most 80 |
| switch gate fall 80 to 20% (ps) | 20.5 | 18.5 / 23.0 | 20.9 / 26.5 | 16.5 / 21.1 | at most 30 |
| gate skew, gate fall less refclk rise (ps) | 7.4 | 7.7 / 8.3 | 11.2 / 9.5 | 4.3 / 7.2 | within 1 of tt 27 °C |
| refclk duty (%) | 51.6 | 52.5 / 50.4 | 52.9 / 50.3 | 52.3 / 50.6 | 50 ± 5 |
| added jitter, first stage (fs rms, estimate) | 308 | 262 / 367 | 220 / 326 | 321 / 454 | |
| supply current (mA) | 0.75 | 0.48 / 1.31 | 0.32 / 0.72 | 1.04 / 2.37 | |
| power (mW) | 1.34 | 0.86 / 2.36 | 0.54 / 1.23 | 1.96 / 4.47 | about 1.8 at tt |

The gate skew misses its ±1 ps, spanning 4.3 to 11.2 ps. It moves with the resistor corner and gate capacitance through the gate resistor and with the drivers' strength. The split of `refclk`'s driver that gives the detector's zero its smallest spread makes the skew follow the sampler's own drift, so the skew and the zero cannot both be held with it (see the design failures). The estimate of the whole buffer in the `model` bench's jitter run, with the stages taken in pairs from the split on, reads 340 fs at tt and 27 °C against 343 fs for the previous buffer (run by hand on the same decks with a 1.4 um gate resistor, schematic). Most of the current at 125 °C is the self-biased first stage. The first stage's estimate exceeds the 0.35 ps budget at 125 °C at tt and ff (0.37 and 0.45 ps). That stage was not changed here, so this holds for the previous buffer too.

Note that without a reference every inverter settles at its trip point, and the supply current rises. The previous buffer drew 1.8 mA in that state with both outputs near 1.6 V (operating point, schematic), and this one was not run in it. The PLL never runs in that state, but the start-up sequence should not rely on the clocks before the reference is present.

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

- The bias generator was run at the typical corner only, so the ±20% current limit over corners is not verified yet. In this core the current varies roughly with the inverse square of the resistor, so the res_high_po corner is the first thing to check.
- The testbench's jitter figure is a first-stage estimate from one operating point. The `model` bench's estimate covers every stage, in pairs from the split on.
- The res_high_po sheet resistance measured here is about 370 Ohm per square (18.4 kOhm at w 0.35 um, l 17.5 um, heads included), not the 2 kOhm per square of the high-sheet poly. Every resistor in these two cells is sized from the measured value.
