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

A beta multiplier sets the current. The NMOS pair runs at a 1:4 width ratio (l 2 um) with a res_high_po of w 0.69 um, l 6.8 um in the source of the wide device, and a PMOS mirror (l 1 um) closes the loop at 25 uA a branch at tt and 27 C. Four PMOS outputs of twice the core width source about 50 uA each.

| port | direction | function |
|---|---|---|
| en | in | high enables the core and every output |
| ivco, icml1, icml2, ihelp | out | about 50 uA into the receiver's NMOS diode |
| vdd, vss | supply | 1.8 V, ground |

When `en` is low, a PMOS holds the mirror gate line `vp` at vdd and an NMOS holds the NMOS gate line `vn` at vss, so the outputs carry only leakage. The start-up senses a low `vn` with a long, weak PMOS pull-up on the node `st` and an NMOS sense device (2/1) from `st` to vss, gated by `vn`. While `st` is high, a long kick device (0.42/2) pulls `vp` towards vss, so the PMOS mirror feeds the NMOS diode from the supply and the core leaves its zero-current state. The sense device beats the pull-up before `vn` reaches its running level, even at -40 C and 1.71 V, so the kick lets go as the core comes up, and the running core holds `st` at 5 to 9 mV with the kick off. The kick is sized so that a start overshoots the running current by at most 1.33 times (ss, -40 C, 1.89 V), and no output's start peak exceeds 84.4 uA, 0.3% above the running current at ff, 125 C and 1.89 V. The pull-up is switched off by `en`, so the start-up draws nothing in the disabled state.

The testbench (`bench/bias_tb.sp`, bench `bias`) runs five copies of the cell, each output into an nfet_01v8 diode of w 4 um, l 1 um:
- a steady supply with `en` rising at 5 us, falling at 30 us and rising again at 40 us, through 1 kOhm;
- supplies ramped from 0 in 10 ns, 1 us and 20 us, with `en` tied through 1 kOhm to the ramping supply;
- a steady supply with `en` high and an initial condition that holds `vn` at 1 V in the operating point, which gives the running current without the start-up circuit.

The row `bias_start` divides the least total output of the five starts (first enable, re-enable and the three ramps) by that running current. CI runs it at tt, ss and ff at 1.71 V and -40 C. The deck takes the corner's temperature and supply, and ends with no figures if the running copy did not start.

Results from the schematic, `signoff sim signoff/rastank.toml bias` at each corner's own supply and temperature and at `--at temp=-40,125 --at vdd=1.71,1.89` (ss with res high, ff with res low):

| figure | tt 27 C 1.8 V | ss 125 C 1.71 V | ff -40 C 1.89 V |
|---|---|---|---|
| each output (uA) | 50.4 | 53.3 | 50.3 |
| receiver diode voltage (V) | 0.90 | 0.94 | 0.89 |
| supply current, enabled (uA) | 253 | 267 | 252 |
| power (mW) | 0.45 | 0.46 | 0.48 |
| output current with en low, sum of four (nA) | 0.21 | 0.47 | 0.16 |
| worst start over the running current | 1.000 | 1.000 | 1.000 |
| largest start peak over the running current | 1.03 | 1.01 | 1.17 |
| time to 90% after en rises (ns) | 79 | 142 | 41 |
| time to 90%, 10 ns supply ramp (ns) | 102 | 153 | 49 |

| corner, temperature | each output at 1.71 / 1.89 V (uA) | worst start over the running current | largest start peak over the running current | time to 90% after en rises, 1.71 / 1.89 V (ns) |
|---|---|---|---|---|
| tt, -40 C | 39.2 / 40.5 | 1.000 | 1.32 | 72 / 47 |
| tt, 125 C | 63.9 / 65.7 | 1.000 | 1.01 | 121 / 101 |
| ss, -40 C | 33.4 / 34.4 | 1.000 | 1.33 | 80 / 55 |
| ss, 125 C | 53.3 / 54.8 | 1.000 | 1.01 | 142 / 112 |
| ff, -40 C | 48.7 / 50.3 | 1.000 | 1.17 | 62 / 41 |
| ff, 125 C | 81.5 / 84.1 | 1.000 | 1.01 | 111 / 94 |

On a copy of the deck with the slow ramp at 100 us, every one of those twelve points also started, reaching 90% 74 to 84 us into the ramp (schematic). With a 20 us ramp the outputs follow the supply and reach 90% 14.8 to 16.9 us into it. A copy of the cell without the kick device stayed off in every case at tt (27 C, 1.8 V) and at ss and ff (1.71 V, -40 and 125 C), so the start-up circuit is what brings the core up.

The current follows the running `vn` and `vp`, which rise with temperature, so the outputs span 33.4 uA (ss, -40 C, 1.71 V) to 84.1 uA (ff, 125 C, 1.89 V) against the plan's 50 uA within 20%. At the three corners' own points they are within 7% of 50 uA. The output current follows the receiver voltage only weakly. In an operating-point run at tt with one output held at 0.5 V and another at 0.9 V the two currents were 49.8 uA and 49.3 uA (run on the first start-up circuit, whose running point is the same).

The oscillator bench feeds the tail and the CML buffers from ideal 50 uA sources. On a working copy of that bench with the tail and both buffers fed from `bias` as in the analog top, at ss, 1.71 V and -40 C, every band oscillated at vtune 0.5, 0.9 and 1.3 V. That copy's 1.89 V pushing run did not reach an operating point, with this start-up circuit and with the first one alike, so it gave no figures.

## Open items

- The output current spans 33.4 to 84.1 uA over the corners, both supply ends and both temperature ends, against the plan's 50 uA within 20% (`budget_bias_current` in `signoff/pending`). The benches of the oscillator, the CML buffers and the helper pump feed 50 uA from ideal sources, so their figures at the temperature ends do not carry that drift.
- The testbench's jitter figure is a first-stage estimate from one operating point. The `model` bench's estimate covers every stage, in pairs from the split on.
- The res_high_po sheet resistance measured here is about 370 Ohm per square (18.4 kOhm at w 0.35 um, l 17.5 um, heads included), not the 2 kOhm per square of the high-sheet poly. Every resistor in these two cells is sized from the measured value.
