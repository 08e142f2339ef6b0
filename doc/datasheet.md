# Rastank datasheet

Rastank is a 4.000 GHz sub-sampling PLL on SKY130 at 1.8 V. The reference is 125 MHz and the ratio is 32. Figures in this sheet come from schematic simulation in ngspice 45 (kit devices with junction areas, estimated wire loads) or from the sampled model with parameters simulated at the same corner, and each table says which. No block is drawn yet, so there is no extracted figure and no area. Rows marked CI are from the CI run on a clean clone of commit e98eb21 (`make test`), which carries the stronger switch-gate driver in the reference buffer and the pump of equal low-Vt units. Rows of the oscillator, helper pump and swing detector that this change did not touch keep the figures of the CI run of 0d834e8, which match the later run where both print them. The loop tables, the model and jitter rows and the `clock` row come from the CI run of a530e2a, which carries the output buffers with the second CML pair, and the CI run of 2a07a8a printed the same figures. The bring-up table further down is from early versions of the loop bench and is not rerun.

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
| `t0`-`t3` | in | pump gain trim, designed in 8% steps from 0.54 to 1.71 times code 8 (code 0 at 0.545 and code 15 at 1.682 of code 8 at tt, `sspd` bench, CI run of 15a29ab) |
| `s0`-`s3` | in | swing threshold, 0.28 to 0.46 V peak |
| `vdd`, `vss` | | 1.8 V supply, ground |

The detector takes the 2 GHz output of the first divider (`clk2g`) and makes its pump pulse exactly two periods of it, 1 ns in lock at every corner.

## Blocks

Each figure comes from the block's own testbench in `bench/`, with the block loaded by its next stage. The three corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Rows marked CI are from the CI run, the others from the block's testbench at tt run on its own.

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| `sspd` | pulse width (ps) | 996.9 | 1006.7 | 993.1 | CI |
| `sspd` | hold-node slope at 0.32 V, -40 / 125 C (mV/ps) | 8.32 / 8.17 | 8.78 / 8.58 | 7.81 / 7.74 | CI |
| `sspd` | tank-to-hold transfer over its typical value, -40 / 125 C | 1.002 / 0.983 | **1.060** / **1.031** | **0.943** / **0.931** | CI |
| `sspd` | nominal zero at the hold nodes, refclk pin less tank crossing, -40 / 125 C (ps) | **1.72** / **3.06** | **1.62** / **3.27** | 1.40 / **2.43** | CI |
| `sspd` | offset at the hold nodes, 3 sigma from the per-device table at the running level, -40 / 125 C (mV) | **51.1** / **55.7** | **46.5** / **52.0** | **55.8** / **59.3** | CI |
| `sspd` | pump charge against its static charge, code 8, -40 / 125 C (%) | 99.4 / 101.3 | 101.9 / 105.6 | **96.0** / 98.5 | CI |
| `sspd` | gain times R1 per volt of held swing over its typical value, -40 / 125 C | 0.980 / 1.010 | 0.975 / **1.031** | **0.966** / 1.001 | CI |
| `sspd` | worst code ratio error against 1.08^(code-8), -40 / 125 C (%) | 2.79 / 2.04 | **5.71** / **4.23** | 1.56 / 1.96 | CI |
| `sspd` | worst net charge over vtune 0.5 to 1.3 V, tank at rest (fC) | 0.526 | 0.741 | 0.518 | CI |
| `sspd` | leakage into vtune with `ss_en` low, 125 C (pA) | 6.48 | 6.38 | 6.60 | CI |
| `refbuf` | switch-gate fall 80 to 20%, -40 / 125 C (ps) | 18.5 / 23.1 | 20.9 / 26.6 | 16.5 / 21.2 | CI |
| `refbuf` | refclk rise to gate fall at 50%, -40 / 125 C, against 7.44 +- 1 ps (ps) | 7.75 / 8.33 | **11.16** / **9.57** | **4.29** / 7.25 | CI |
| `offset` | nominal zero, refclk pin less tank crossing, worse divider state, -40 / 125 C (ps) | -0.79 / 0.94 | **-3.14** / **2.30** | 0.74 / -0.54 | CI |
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
| `cml2cmos` | 37.4 ps rise and 34.7 ps fall into the ADC load, duty 51.5%, 7.5 fF tank load a side, 5.73 mW (ADC) and 4.46 mW (divider) | | | | testbench at tt, kit init file |
| `cml2cmos` | ADC duty at 4.0 GHz, own point (%), over both supply and temperature ends | 51.5, 49.5 to **53.1** | **46.5**, **46.5** to 51.5 | **53.4**, 50.7 to **53.4** | testbench with each point's models and bias current |
| `clock` | `clkp` and the helper divider against the tank, band 3, tail code 4, worst error at the own point, ss at -40 C and both supplies, tt at 1.71 V and at -40 C (%) | 0.0022, 0.0003, 0.012 | 0.0022, 0.0024 | 0.0020 | CI run of a530e2a |
| `tspc2` | divides up to 8.0 GHz, 0.77 mW at 4 GHz | | | | testbench at tt |
| `div16` | 2.0 GHz in, 125.0 MHz out, works 1.6 to 2.5 GHz, 0.15 mW | | | | testbench at tt |
| `pfd` | reset pulse 232 ps, up/dn 267 ps at zero phase error, 0.03 mW | | | | testbench at tt |
| `refbuf` | 22 ps refclk rise and 20.5 ps gate fall at 27 C, duty 51.6%, 1.34 mW, first-stage jitter 0.31 ps an edge (estimate) | | | | `refbuf` bench at tt, run on its own |
| `bias` | each output at the corner's own supply and temperature, -40 C and 1.71 V (uA) | 50.4, 39.2 | 53.3, 33.4 | 50.3, 48.7 | `bias` bench, signoff sim |
| `bias` | time to 90% of the running current after `en` rises at the corner's own point (ns), power (mW) | 79, 0.45 | 142, 0.46 | 41, 0.48 | `bias` bench, signoff sim |

Figures in bold miss their limit and stand in `signoff/pending`. At ss and -40 C the oscillator bench's mid-vtune runs start from a false operating point (vtune 0.555 V, see `signoff/pending`), so its pushing and step figures there are not given. The filter's high pole, worked from R1, C1 and C2 with the varactor load at 20 MHz and 80 fF of wiring, is 25.9, 25.1 and 28.2 MHz at tt, ss and ff, and 19.1 MHz at the worst mix of corners, against 6 times the 3.1 MHz crossover.

![tuning curves](img/tuning.png)

The tuning curves are band 0 to 7 at tt, -40 and 125 C, from the `vco` bench in the CI run (schematic).

## Loop

The `loop` bench starts every block on transistors from preset codes (band 3, tail 5, trim 8, threshold 7), with `help_en` low. The tank is started by a 1 mV imbalance, the smallest that starts it, and the reference sine starts at about 2 ns. At tt, ss and ff the closed run starts from the corner's line of tables in the bench (vtune, reference delay, and the open frequency and first closed phase that the run should read). It raises `ss_en` at 95.5 ns, pauses 6 ns later to read its open frequency and first closed sample, and goes on only where both lie within 0.1 MHz and 1 ps of the table. A run that misses by up to 1 MHz is moved and started again, and one farther off falls back to the pump-off and held-pump preset runs, which also produce a new table line. Every run uses the same 5 ps step and KLU. At ff the whole IP's operating point with KLU converges only at a few starts, and the present ff line starts at its lock vtune, where it converged.

The loop is locked when the first error lies at least half the applied step from the final phase, the last 25 reference cycles stay within 2 ps of their mean, the means of their first and last five differ by less than 1 ps, and each holds 32 oscillator cycles. Power is read over the same 25 cycles and only from a locked run, at tt as the specification asks.

| figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| closed run after `ss_en` (us) | 0.32 | 0.32 | 0.30 |
| start, from the final phase (ps) | 10.9 | 10.4 | 9.3 |
| final phase, from the tank's falling zero crossing (ps) | 0.40 | 2.12 | 1.79 |
| reference cycles held within 2 ps (25 needed) | 34 | 31 | 28 |
| inside 2 ps from (us after `ss_en`) | 0.048 | 0.072 | 0.080 |
| spread and drift over the last 25 cycles (ps) | 0.06, 0.10 | 0.42, -0.43 | 0.83, -0.81 |
| oscillator cycles in each of the last 25 reference cycles | 32 | 32 | 32 |
| vtune at start and in lock (V) | 0.9496, 0.9496 | 1.1228, 1.1225 | 0.8249, 0.8244 |
| vtune ripple in lock (mV peak to peak) | 26.9 | 29.7 | 35.9 |
| power of the whole IP in lock (mW) | 21.62 | 19.33 | 25.38 |
| CPU for the bench in CI beside the other benches (min) | 13.1 | 10.9 | 12.3 |

Every figure in this table is from the `loop` bench on the schematic, in the CI run of a530e2a, where every corner ran on KLU from its table line without a move. The lines hold the starts that the bench placed on this circuit from the lines before (`bench/loop.py`). ff holds 28 cycles in its 0.30 us run, two short of the plan's 30.

![lock transient](img/lock_transient.png)

The lock transient above was drawn from the `loop` bench at tt in the CI run of 0d834e8, with the detector before this change, and was not redrawn.

## Loop at every corner

The full transistor loop runs at tt, ss and ff in CI (see the loop table above). The `compare` bench closes the transistor reference buffer, detector, pump and filter around a behavioural oscillator and dividers fitted at the corner, and the `ten_cycles` bench runs ten reference cycles of the full transistor loop from two starts about 4.6 ps either side of its balance point. The model rows come from the sampled model with parameters that the `model` bench simulated at the same corner. Every figure is from the CI run of a530e2a.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| lock from reset, longest of 8 starts (us) | 8.27 | 9.03 | 8.02 | model |
| worst bandwidth over every acquisition and a -40 to 125 C ramp in lock (MHz) | 4.09 (ramp, 23 C, trim 8) | 3.45 (ramp, -18 C, trim 5) | 5.45 (ramp, 60 C, trim 11) | model |
| worst peaking (dB) | 0.67 | 0.61 | 0.84 | model |
| trim code and tail code at the nominal lock point | 9, 5 | 8, 7 | 8, 5 | model |
| settling run with the fitted oscillator locks | 1 | 1 | 1 | schematic, `compare` |
| phase step settling / overshoot, model against transistors (%) | 2.4 / 8.9 | 17.1 / 7.5 | 4.8 / 1.4 | `compare` |
| frequency step settling / overshoot, model against transistors (%) | 4.6 / 1.1 | 0.0 / 0.9 | 5.6 / 4.9 | `compare` |
| oscillator cycles in each of ten reference cycles | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction towards the balance point | 1 | 1 | 1 | schematic, `ten_cycles` |
| balance point of the held-pump preset run (ps) | -1.07 | 1.73 | 1.05 | schematic, `ten_cycles` |
| difference of the two runs' moves, share of the start difference | 0.96 | 0.83 | 0.94 | schematic, `ten_cycles` |

The model's detector now follows the charge against phase that the `model` bench measures at -40, 27 and 125 C for the trim codes its acquisitions and ramp visit, so the pump's compression and its drift over temperature are in the step response and the ramp. The bandwidth holds 3 to 6 MHz at every corner. With the output buffers before their second CML pair it missed at ss (2.64 MHz, acquisition 3 at 125 C, trim code 6), and the cause of the move was not examined. The phase-step overshoot agrees within 8.9% at every corner. The model sweeps of the design review are in `doc/model.md`.

## Jitter, spur and static phase error

Jitter is an estimate from the oscillator's impulse sensitivity function (16 charge kicks in one transient) and `.noise` of each source at its bias points, shaped by the sampled closed loop and integrated from 10 kHz to 40 MHz (`model` bench at tt, CI run of a530e2a).

| source | jitter (ps rms, estimate) |
|---|---|
| reference buffer | 0.124 |
| filter resistor | 0.054 |
| detector and pump | 0.044 |
| oscillator | 0.039 |
| output buffer | 0.048 |
| total | 0.155 |

![phase noise by source](img/phase_noise.png)

The phase noise plot comes from a direct run of `python3 -m model.noise --measured` at tt on the header and netlist of a `signoff sim` model run with the redesigned detector. It printed 0.151 ps in total, the same as the `model` bench in CI (estimate, schematic).

The spur row is the worst line at 62.5 MHz times 1 to 4 over refclk duties of 45% and 56%. The static phase error is the mean and 3 sigma of 20 fixed-seed samples, each the worst of the corner's own temperature and 125 C in both divider states, at 0.32 V, trim code 7 and vtune 0.945 V.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| reference spur, worst line (dBc) | -56.4 (125 MHz) | -57.5 (250 MHz) | -57.4 (125 MHz) | schematic, `spur`, CI run of e98eb21 |
| lines at 62.5 / 125 / 187.5 / 250 MHz, worse duty (dBc) | -57.9 / -56.4 / -70.9 / -57.8 | | | schematic, `spur` at tt |
| spur with the pump off (dBc) | -47.6 | -43.8 | -45.1 | schematic, `spur` |
| static phase error, mean and sigma of 20 samples (ps) | +0.56, 2.67 | +1.88, 2.79 | -0.01, 3.52 | schematic, `offset`, CI run of e98eb21 |
| static phase error, mean less and plus 3 sigma (ps) | -7.4, +8.6 | -6.5, **+10.3** | **-10.6**, **+10.6** | schematic, `offset` |
| static phase error over 100 seeds, mean and sigma (ps) | +1.02, 2.44 (-6.3 to +8.3 at 3 sigma) | +2.19, 2.34 (-4.8 to +9.2) | not run | schematic, `make offset-population` |

The specification judges both rows on the extracted detector and pump, which are not drawn yet, so both stay in `signoff/pending` with these schematic figures. The spur meets -40 dBc and the -45 dBc stretch at every corner on the schematic, but not the plan's -60 dBc budget at tt, and the spur with the pump off is already over that budget. With the switch gates falling in under 30 ps the mean of the static phase error is within 2 ps of zero at every corner, where it was +14 to +17 ps, so the row meets at tt and misses at ss and ff through the pump's offset. The population run is the one recorded in `doc/notes/sspd.md`.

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
