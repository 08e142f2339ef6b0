# Rastank datasheet

Rastank is a 4.000 GHz sub-sampling PLL on SKY130 at 1.8 V. The reference is 125 MHz and the ratio is 32. Figures in this sheet come from schematic simulation in ngspice 45 (kit devices with junction areas, estimated wire loads) or from the sampled model with parameters simulated at the same corner, and each table says which. No block is drawn yet, so there is no extracted figure and no area. Rows marked CI are from the CI run on a clean clone of commit 0d834e8 (`make test`), which carries the redesigned detector and pump. The bring-up table further down is from early versions of the loop bench and is not rerun.

## Ports of the analog top

| port | direction | meaning |
|---|---|---|
| `refin` | in | 125 MHz reference, 0.8 V peak to peak, AC-coupled inside |
| `clkp`, `clkn` | out | 4.000 GHz CMOS clock to the ADC sampler |
| `fdiv` | out | 62.5 MHz divided oscillator, for the frequency counter |
| `lclk` | out | 62.5 MHz logic clock (reference divided by two) |
| `fired`, `slip` | out | helper flags, pulses |
| `amp_hi` | out | swing above the selected threshold, clocked on `lclk` |
| `en`, `ss_en`, `help_en`, `preset` | in | bias enable, sub-sampling pump enable, helper pump enable, vtune preset to 0.9 V |
| `b0`-`b2` | in | band; a set bit adds capacitance, so a higher code is a lower band |
| `a0`-`a2` | in | oscillator tail trim |
| `t0`-`t3` | in | pump gain trim, designed in 8% steps from 0.54 to 1.71 times code 8 (0.45 to 1.67 at tt) |
| `s0`-`s3` | in | swing threshold, 0.28 to 0.46 V peak |
| `vdd`, `vss` | | 1.8 V supply, ground |

The detector takes the 2 GHz output of the first divider (`clk2g`) and makes its pump pulse exactly two periods of it, 1 ns in lock at every corner.

## Blocks

Each figure comes from the block's own testbench in `bench/`, with the block loaded by its next stage. The three corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Rows marked CI are from the CI run, the others from the block's testbench at tt run on its own.

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| `sspd` | pulse width (ps) | 996.7 | 1006.1 | 993.0 | CI |
| `sspd` | hold-node slope at 0.32 V, -40 / 125 C (mV/ps) | 8.36 / 7.95 | 8.90 / 8.37 | 7.83 / 7.46 | CI |
| `sspd` | tank-to-hold transfer over its typical value, -40 / 125 C | 1.025 / 0.979 | **1.095** / **1.036** | **0.949** / **0.918** | CI |
| `sspd` | nominal zero, -40 / 125 C (ps) | **2.81** / **-2.64** | **2.72** / **-3.40** | **2.31** / **-2.33** | CI |
| `sspd` | offset at the hold nodes, 3 sigma from the per-device table (mV) | **38.3** | **41.4** | **38.1** | CI |
| `sspd` | pump charge within the pulse against settled (%) | 100.4 | 98.5 | 100.5 | CI |
| `sspd` | worst net charge over vtune 0.5 to 1.3 V, tank at rest (fC) | 0.505 | 0.531 | 0.537 | CI |
| `sspd` | leakage into vtune with `ss_en` low, 125 C (pA) | 6.48 | 6.38 | 6.60 | CI |
| `lpf` | R1, C1, C2 | 1.775 kOhm, 269.7 pF, 0.406 pF | 2.110 kOhm, 301.3 pF, 0.459 pF | 1.491 kOhm, 239.5 pF, 0.357 pF | AC runs of the filter |
| `helpcp` | dead zone, up / dn (ps) | 307.5 / 272.5 | 387.5 / 342.5 | 242.5 / 217.5 | CI |
| `helpcp` | `fired` beyond the dead zone, `slip` (ps) | 150, 1257.5 | 175, 1522.5 | 135, 1037.5 | CI |
| `helpcp` | leakage into vtune, `help_en` and `preset` low, 125 C (pA) | 7.6 | 6.8 | 17.0 | CI |
| `helpcp` | pump current, up / dn at vtune 0.9 V (uA) | 1011 / 989 | 985 / 929 | 1031 / 1061 | CI, `model` bench |
| `ampdet` | worst trip error, codes 0, 7, 15 (%) | 1.17 | 1.64 | 3.05 | CI |
| `ampdet` | threshold spread over 1.71 to 1.89 V (%) | 1.58 | 1.87 | 1.58 | CI |
| `vco` | Kvco of the locking band at its lock point, band 3 at tt and ss and band 4 at ff (MHz/V) | 374.8 | 350.0 | 399.7 | CI, `model` bench |
| `vco` | pushing, band 3 at vtune 0.9 V (MHz/V) | -245 | -235 (125 C) | -264 | CI, `vco` bench, -40 C unless marked |
| `vco` | band 3 at 5 ps against 2.5 ps (MHz) | -4.06 | -3.91 (125 C) | -4.14 | CI, `vco` bench, -40 C unless marked |
| `cml2cmos` | 30 ps edges into the ADC load, duty 50.6%, 8.8 fF tank load a side, 5.7 mW (ADC) and 4.4 mW (divider) | | | | testbench at tt |
| `tspc2` | divides up to 8.0 GHz, 0.77 mW at 4 GHz | | | | testbench at tt |
| `div16` | 2.0 GHz in, 125.0 MHz out, works 1.6 to 2.5 GHz, 0.15 mW | | | | testbench at tt |
| `pfd` | reset pulse 232 ps, up/dn 267 ps at zero phase error, 0.03 mW | | | | testbench at tt |
| `refbuf` | 59 / 46 ps rise / fall, duty 51.3%, added jitter 0.34 ps an edge (estimate), 1.06 mW | | | | testbench at tt, jitter from the `model` bench |
| `bias` | four outputs of 49.3 uA, 129 ns start from `en`, 0.44 mW | | | | testbench at tt |

Figures in bold miss their limit and stand in `signoff/pending`. At ss and -40 C the oscillator bench's mid-vtune runs start from a false operating point (vtune 0.555 V, see `signoff/pending`), so its pushing and step figures there are not given. The filter's high pole, worked from R1, C1 and C2 with the varactor load at 20 MHz and 80 fF of wiring, is 25.9, 25.1 and 28.2 MHz at tt, ss and ff, and 19.1 MHz at the worst mix of corners, against 6 times the 3.1 MHz crossover.

![tuning curves](img/tuning.png)

The tuning curves are band 0 to 7 at tt, -40 and 125 C, from the `vco` bench in the CI run (schematic).

## Loop

The `loop` bench starts every block on transistors from preset codes (band 3, tail 5, trim 8, threshold 7), with `help_en` low. The tank is started by a 1 mV imbalance, the smallest that starts it, and the reference sine starts at about 2 ns. At tt, ss and ff the closed run starts from the corner's line of tables in the bench (vtune, reference delay, and the open frequency and first closed phase that the run should read). It raises `ss_en` at 95.5 ns, pauses 6 ns later to read its open frequency and first closed sample, and goes on only where both lie within 0.1 MHz and 1 ps of the table. A run that misses by up to 1 MHz is moved and started again, and one farther off falls back to the pump-off and held-pump preset runs, which also produce a new table line. Every run uses the same 5 ps step and KLU. At ff the whole IP's operating point with KLU converges only at a few starts, so the ff line starts vtune 3.8 mV below the filter, which shares out onto C1 within tens of ns.

The loop is locked when the first error lies at least half the applied step from the final phase, the last 25 reference cycles stay within 2 ps of their mean, the means of their first and last five differ by less than 1 ps, and each holds 32 oscillator cycles. Power is read over the same 25 cycles and only from a locked run, at tt as the specification asks.

| figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| closed run after `ss_en` (us) | 0.32 | 0.32 | 0.30 |
| start, from the final phase (ps) | 10.9 | 7.7 | 10.7 |
| final phase, from the tank's falling zero crossing (ps) | 7.47 | 16.40 | 5.86 |
| reference cycles held within 2 ps (25 needed) | 33 | 32 | 31 |
| inside 2 ps from (us after `ss_en`) | 0.056 | 0.064 | 0.056 |
| spread and drift over the last 25 cycles (ps) | 0.23, 0.40 | 0.47, -0.44 | 0.19, 0.33 |
| oscillator cycles in each of the last 25 reference cycles | 32 | 32 | 32 |
| vtune at start and in lock (V) | 0.9446, 0.9450 | 1.1172, 1.1172 | 0.8200, 0.8202 |
| vtune ripple in lock (mV peak to peak) | 23.7 | 24.0 | 28.6 |
| power of the whole IP in lock (mW) | 20.91 | 18.75 | 23.93 |
| CPU for the bench in CI beside the other benches (min) | 15.3 | 14.4 | 15.7 |

Every figure in this table is from the `loop` bench on the schematic, in the CI run of 0d834e8, where every corner ran on KLU. Each run read its table within 1 kHz and 0.01 ps, so none was moved. The ff table starts vtune 3.8 mV below the filter, the one start near its line whose operating point converged with KLU, and was moved once onto that start (`signoff sim`, schematic). A 0.40 us run from the same start held 44 (tt) and 43 (ff) cycles in the CI run of 19c53ea and 41 (ss) in a `signoff sim` run, and the shorter spans were chosen by reading those records again, so every corner holds 30 or more.

![lock transient](img/lock_transient.png)

The lock transient above is redrawn from the `loop` bench at tt in the CI run of 0d834e8.

## Loop at every corner

The full transistor loop runs at tt, ss and ff in CI (see the loop table above). The `compare` bench closes the transistor reference buffer, detector, pump and filter around a behavioural oscillator and dividers fitted at the corner, and the `ten_cycles` bench runs ten reference cycles of the full transistor loop from two starts about 4.6 ps either side of its balance point. The model rows come from the sampled model with parameters that the `model` bench simulated at the same corner. Every figure is from the CI run of 0d834e8.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| lock from reset, longest of 8 starts (us) | 8.30 | 9.07 | 8.20 | model |
| worst bandwidth over every acquisition and a -40 to 125 C ramp in lock (MHz) | 4.11 (23.6 C, trim 8) | **2.77** (-20.1 C, trim 5) | 5.49 (60.7 C, trim 11) | model |
| worst peaking (dB) | 0.67 | 0.80 | 0.80 | model |
| trim code and tail code at the nominal lock point | 9, 5 | 8, 7 | 8, 5 | model |
| settling run with the fitted oscillator locks | 1 | 1 | 1 | schematic, `compare` |
| phase step settling / overshoot, model against transistors (%) | 2.1 / 0.3 | 7.8 / **27.4** | 3.0 / 3.5 | `compare` |
| frequency step settling / overshoot, model against transistors (%) | 5.7 / 7.6 | 13.9 / 14.3 | 2.3 / 2.1 | `compare` |
| oscillator cycles in each of ten reference cycles | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction towards the balance point | 1 | 1 | 1 | schematic, `ten_cycles` |
| balance point of the held-pump preset run (ps) | 7.72 | 15.02 | 6.33 | schematic, `ten_cycles` |
| difference of the two runs' moves, share of the start difference | 0.94 | 0.71 | 1.01 | schematic, `ten_cycles` |

The bandwidth misses 3 MHz at ss, at the cold end of the temperature ramp, where the trim steps down to code 5 and the pump at low codes gives well under its geometric step. The phase-step overshoot at ss differs from the model by more than 20%, because the pump compresses a few tens of ps from its zero while the linear model takes its gain over ±10 ps. Both stand in `signoff/pending`. The model sweeps of the design review are in `doc/model.md`.

## Jitter, spur and static phase error

Jitter is an estimate from the oscillator's impulse sensitivity function (16 charge kicks in one transient) and `.noise` of each source at its bias points, shaped by the sampled closed loop and integrated from 10 kHz to 40 MHz (`model` bench at tt, CI run of 0d834e8).

| source | jitter (ps rms, estimate) |
|---|---|
| reference buffer | 0.124 |
| filter resistor | 0.054 |
| detector and pump | 0.045 |
| oscillator | 0.039 |
| output buffer | 0.034 |
| total | 0.151 |

![phase noise by source](img/phase_noise.png)

The phase noise plot comes from a direct run of `python3 -m model.noise --measured` at tt on the header and netlist of a `signoff sim` model run with the redesigned detector. It printed 0.151 ps in total, the same as the `model` bench in CI (estimate, schematic).

The spur row is the worst line at 62.5 MHz times 1 to 4 over refclk duties of 45% and 56%. The static phase error is the mean and 3 sigma of 20 fixed-seed samples, each the worst of the corner's own temperature and 125 C in both divider states, at 0.32 V, trim code 7 and vtune 0.945 V.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| reference spur, worst line (dBc) | -54.1 (250 MHz, refclk 45.5%) | -52.1 (250 MHz, refclk 56.0%) | -53.6 (250 MHz, refclk 45.6%) | schematic, `spur`, CI run of 0d834e8 |
| lines at 62.5 / 125 / 187.5 / 250 MHz, worse duty (dBc) | -62.8 / -57.9 / -73.9 / -54.1 | -62.9 / -56.3 / -71.8 / -52.1 | -60.7 / -56.6 / -70.6 / -53.6 | schematic, `spur` |
| spur with the pump off (dBc) | -47.6 | -46.2 | -46.2 | schematic, `spur` |
| static phase error, mean of 20 samples (ps) | +13.7 | +15.3 | +16.6 | schematic, `offset`, CI run of 0d834e8 |
| static phase error, mean less and plus 3 sigma (ps) | +7.9, **+19.4** | +9.2, **+21.3** | +11.0, **+22.2** | schematic, `offset` |
| static phase error over 100 seeds, mean and sigma (ps) | +13.8, 2.61 (**+21.6** at 3 sigma) | +15.2, 2.81 (**+23.6**) | not run | schematic, `make offset-population` |

The specification judges both rows on the extracted detector and pump, which are not drawn yet, so both stay in `signoff/pending` with these schematic figures. The spur meets -40 dBc and the -45 dBc stretch at every corner on the schematic, but not the plan's -60 dBc budget at tt, and the spur with the pump off (-47.6 dBc at tt) is already over that budget. The static phase error misses ±10 ps at every corner on the schematic, through its mean of +14 to +17 ps, which the 125 C case sets in every sample. The population run is the one recorded in `doc/notes/sspd.md`.

## Control logic

`rtl/rastank_ctrl.sv` is described in `doc/logic.md`. Its cocotb bench closes the logic around the model at its typical point and passes all 12 cases, and its reset test finds no unknown output (CI run). A mapping by Yosys alone to `sky130_fd_sc_hd` at tt gives 1855 cells and 19,700 um² of cell area. The OpenROAD flow has not been run, so there is no routed area, timing or power.

## Bring-up stages

The loop was closed first on behavioural stand-ins (`bench/behavioural/`), which were then swapped for their transistor blocks one at a time. Each stage is the first version of the `loop` bench at tt (pump-off presets of 26 ns, a 30 ps step, a 0.85 us closed run and the first lock rule) with the listed blocks behavioural and every other block on transistors. The stages were not rerun with the present bench.

| stage | behavioural blocks | phase step | inside 2 ps | cycles held (40 needed) | mean vtune in lock, preset | locked |
|---|---|---|---|---|---|---|
| behavioural | oscillator, detector, dividers | -16 ps | from 0.44 us | 49 | 0.8350, 0.8350 V | 1 |
| detector | oscillator, dividers | 32 ps | from 0.30 us | 68 | 0.8350, 0.8343 V | 1 |
| oscillator | dividers | 32 ps | from 0.67 us | 21 | 0.8269, 0.8299 V | 0 |
| transistor | none | 33 ps | from 0.69 us | 19 | 0.8267, 0.8300 V | 0 |

Every stage held 32 oscillator cycles a reference cycle. The behavioural sampler samples about 40 ps after the reference edge, so its phase step reads smaller than the 30 ps aimed at. The strict lock test is lost at the oscillator swap, where the mean vtune in lock moves about 3 mV away from the pump-off preset. The transistor tank puts a 16 mV ripple at 4 GHz on vtune, which the means include. The first three rows are direct runs of `bench/loop.py --stage` at tt, and the last is the CI run of that version. The causes found later (start-up transients of the varactor bias, the detector's common mode and the reference buffer) are in the design failures.

## Not yet measured

`signoff/pending` holds every row that is not met or not built, each with its figure and cause. Not built yet: the drawn and extracted detector and pump (so no area and no extracted spur or static phase error), the OpenROAD flow of the logic, the fractional mode, and the runs at the crossings of the specification's ranges.
