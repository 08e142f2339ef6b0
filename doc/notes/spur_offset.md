# Reference spur and static phase error benches

Both benches are Python command benches that build ngspice decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. They run the schematic of every block, since the detector and pump are not drawn yet. Both rows of the specification stay open until the benches run on the extracted detector and pump.

## Reference spur (`bench/spur.py`)

### Circuit

The bench runs the IP's analog top without the helper's PFD and pump, which only switch in lock. It contains:
- the transistor tank (`vco`, band 3, tail code 5) and its bias;
- the reference buffer, loaded by the detector, the logic clock's own buffer (`clkbuf`) and its TSPC, and 2 fF for the PFD's clock pin;
- the detector and pump (`sspd`, trim code 8) and the filter (`lpf`) as a closed sub-sampling loop;
- both CML buffers, the ADC's one loaded with the sampler gate (20/0.15 um) and 40 fF a side, and the divider's one driving the ÷2 that makes `clk2g`;
- the swing detector (`ampdet`) on the tank, clocked from the logic clock.

The logic clock's divider takes refclk through `clkbuf`, two small inverters, as in the analog top. Its two states loaded refclk unequally when it hung on refclk directly, which made the edges alternate by about ±0.53 ps from cycle to cycle. The ÷16 drives only the helper PFD and the counter, so it is replaced by the four clock gates of its first stage, which are its load on `clk2g`. The helper pump's bias output ends in a diode as in the pump. Wiring caps are the top's estimates. Leaving the helper pump out drops its switch drains and their capacitance from vtune.

### Sequence

1. The reference buffer alone, with its loads, runs three refin duties (38, 50 and 62%). The refin duty that gives 45 and 55% at refclk is interpolated, with the shift of the refclk rising edge. The buffer biases itself from its first output, so a duty change moves the rising edge by about 110 ps.
2. A pump-off run at 15 mV above the loop bench's vtune guess runs to the first reference edge after `ss_en` would rise (31.5 ns) and reads the frequency over the two cycles before it. When it lies more than 10 MHz from the target (ss and ff), a second pump-off run at the predicted vtune aims the next one.
3. A preset run at the predicted lock vtune raises `ss_en` at 31.5 ns with the detector's pump output on a source held at that vtune, while vtune itself floats on the filter. The detector's tail, which `ss_en` switches on, slows the tank by about 0.4 MHz at tt, most of it at once, so the preset must be read with it running. From the third closed cycle on the run reads the frequency over six whole cycles, and the phase at which the held pump's charge a cycle crosses zero, from a line of each cycle's charge against its sampled phase. The bench fails if that line does not restore or its zero lies more than 15 ps beyond the phases read.
4. One closed run starts from that vtune with the first closed sample on that lock phase, at 45% refclk duty, and closes `ss_en` at 31.5 ns. After 3 cycles it measures a window of 4 cycles, then steps refclk to 55%, settles 4 cycles and measures a second window of 4 cycles. It stops 1.5 ns after its last edge.

Every run uses refclk at 45% until `ss_en` rises, so the pump-off, preset and closed runs are identical up to then. The preset run uses the closed run's gridded reference after the close, because the plain reference's refclk edges still drift by up to 20 ps a cycle while the buffer's self-bias settles. The duty step moves the buffer's bias, which drags refclk's rising edge across the following cycles (about 57 ps in the first cycle after the step, falling by a quarter each cycle). A run of the buffer alone with the same steps measures that drag edge by edge, and the closed run's refin edges are moved to cancel it. That run holds two copies of the buffer whose logic clock dividers start in opposite states, and the offsets written into refin are the mean of the two, so that no single divider state's alternation is written into the reference. A mean over neighbouring cycles was tried first, but it blurs the drag after the step and left the 55% window's edges 7.4 ps off their grid at tt. `alternation_*` prints half the largest edge difference between the two states, and `edge_shift_*` how far refclk's rising edges in each window still stand from their place at the close.

The IP runs solve with KLU, and each run's stop time is checked. A run that KLU aborts, stops early or leaves without a readable raw file is repeated once without KLU, and `klu_retries` counts such runs.

The reference is a trapezoid of 0.8 V peak to peak with 1 ns edges through 50 Ohm and 2 pF, in place of the sine, so that its duty can be set. Its levels move with the duty, and its mean stays within 20 mV of 0.9 V from 40 to 60% duty.

### Reduction

`rastank.spectrum.tank_sidebands` takes the phase of the tank from every zero crossing of v(vcop)-v(vcon) and its amplitude from every half-cycle crest. A least-squares fit of a quadratic trend and the harmonics of a base offset gives the phase and amplitude modulation at each harmonic (P and A), and the two sidebands are |A ± jP|/2 of the carrier. The trend takes out the loop's slow settling and a carrier that is not exactly 4.000 GHz.

The spur is read as the worst line at 62.5 MHz times 1 to 4, because the logic clock and the swing detector that it clocks run at half the reference rate. Each window spans four reference cycles, two periods of 62.5 MHz, and the fit takes 24 multiples of 62.5 MHz together (up to the reference's twelfth harmonic). `line_62m5_dbc`, `line_125m_dbc`, `line_187m5_dbc` and `line_250m_dbc` are the larger sideband of each line, worst over the two duties, and `line_d45_*` and `line_d55_*` give each duty. `ref_spur_dbc` is the largest of them, with `worst_line_mhz` and `worst_duty_pct`. The 125 MHz fit of the earlier bench (`spur_d45_dbc`, `pm_*`, `am_*`) is still printed, and the pump-off figures are read at 125 MHz only, because the two cycles before the close hold one period of 62.5 MHz.

The vtune ripple at each reference harmonic comes from the same fit (`harmonic_amplitudes`), and `ripple_spur_*` is 20 log10(Kvco Vk / 2fk) with the gain measured in the same run. It is the share of the spur that passes through vtune, and it grows with the pump's net charge a cycle, so it shows how far the window is from a settled lock. `drift_*` is the phase error of the last two reference edges of a window less that of its first two (`window_drift`), and `window_drift_ps` is the largest over the windows. `spur_pump_off_dbc` comes from the two cycles before the close in the preset run, the spur of the samplers' and buffers' kicks alone, with `ss_en` already high for the last 2.5 ns of them.

## Static phase error (`bench/offset.py`)

### Definition

The static phase error is the phase at which the net charge a reference cycle into vtune is zero, with the pump, its dummy and the helper pump's leakage all counted. It is printed as the refclk rising edge at the detector minus the tank's falling zero crossing, the same sign as `loop.final_phase_ps`, so a negative figure means the tank crosses after the edge. The delay of the detector's own clock inverter is part of it, because nothing trims it out.

### Circuit

- Each tank side is a parallel RLC to vdd (150 Ohm, 3 pF, Q about 11 at 4.000 GHz) driven by a sine current. The sampler's kick then sees the tank's own impedance. The drive is set for 0.32 V peak on the loaded tank, and the bench fails if any cycle is more than 3% off.
- The reference buffer is driven by the specification's sine through 50 Ohm and 2 pF. The sine is written as a PWL of 200 ps steps, so that each cycle can take its own phase. A cycle's phase moves to the next one's between 0.6 and 0.9 of the period after its rising crossing, about the trough, where refclk is low. Points every 20 ps cut the solver's step at each of them and tripled the run's time points.
- `clk2g` is a 2 GHz PWL clock with 40 ps edges through 100 Ohm, tied to the tank's falling crossings, not to refclk, as the ÷2 in the loop is.
- up and dn carry 200 ps PFD reset pulses at each reference edge.
- The helper pump has `help_en` and `preset` low and its bias from the `bias` block. The filter sits on vtune.
- vtune is held at 0.83 V (the loop's lock point at tt) by a source, and the net charge is the integral of its current over one reference cycle, from 0.8 ns before the edge.

The trim code is 7. The gain trim holds the product of detector gain and Kvco, and the highest Kvco (432 MHz/V in band 0 at -40 C against 365 MHz/V in band 3 at tt) at the lowest swing (0.32 V against about 0.35 V) calls for about one step below code 8. This is the lowest detector gain in lock and so the largest phase error for a given charge.

The bench sets initial conditions on the detector's `holdp`, `holdn`, `holdp_dummy`, `holdn_dummy` and `vcm`, and on the reference buffer's coupling node `a`.

### Cases

Every sample runs four cases, and `phase_error_ps` is the one of largest magnitude. Each case is printed as `phase_error_<temperature>_<state>_ps`, with its gain and swing.

| case | temperature | divider state |
|---|---|---|
| `own_s0` | the corner's own (27, 125 and -40 C at tt, ss and ff) | clk2g rises 498, 325 and 425 ps after refclk at tt, ss and ff |
| `own_s1` | the corner's own | clk2g one tank period (250 ps) later |
| `hot_s0` | 125 C, where the off-state leakage is worst | as `own_s0` |
| `hot_s1` | 125 C | as `own_s1` |

The placements of state 0 are those of the closed transistor loop at each corner's own temperature (design review, finding R4-4). The ÷2 can start in either state, and the other one moves clk2g by one period of its input. Neither the CML buffer nor the ÷2 is in this bench, so the same placement is used at 125 C, where their delays are longer. At ss the corner's own temperature is 125 C, so the two temperatures are one run and both names are printed.

### Search

Each temperature starts with a run of the reference buffer alone over 12 cycles, loaded like the detector's clock inputs, at a 50 ps step (0.05 mV from a 10 ps step). It gives the buffer's coupling node at the start of a run and its delay, which places the tank. The detector run then starts that node where the buffer alone runs. Its edges still move by 31, 23, 19 and 15 ps in the first four cycles at tt, because the node sits some mV away from the value that the buffer alone settles to, so the first run aims each cycle through a table of that drift (per corner, from runs without mismatch).

One detector run measures a pair of cycles 6 ps apart in each divider state, aimed at the corner's typical zero, with clk2g switched to the other state half a period before the third cycle. The tank rings up for 5 ns before the first edge. The charge a cycle is close to linear within ±10 ps, so a state's zero is read between a bracketing pair no more than 8 ps apart, or from the line of its two points of least charge where the zero lies within 3 ps of one of them. A state without a zero gets a second run of two cycles aimed at its predicted zero, each cycle placed through the phase that the same cycle had in the run before, at most three runs a temperature. The bow of the charge against phase costs up to 0.1 ps at tt and 0.15 ps at ss in the known-answer tests. The runs use a 10 ps step because the tank is a driven source here, and a 5 ps step moved the zero by 0.16 to 0.26 ps at tt.

Without mismatch at tt and 125 C, this search gave -1.79 and -2.80 ps in states 0 and 1, against -2.47 ps from the earlier search of single fourth cycles with clk2g 250 ps after refclk, which is close to state 1. Two searches of the same 20 seeds at tt, aimed differently, gave per-case zeros 0.23 ps rms and at most 0.71 ps apart.

Each run of the bench is one mismatch sample. The sign-off command sets `MC_MM_SWITCH=1` and `.option seed=N` in the header for sample N, and its own `.spiceinit` (`ngbehavior=hsa`, no model check). A deck run without that init file draws different mismatch, and at ss every sample then stops on a negative `Pclm` in the bias block.

### Population

`make offset-population` runs 100 samples at tt and at ss, each corner in its own folder under `build/offset-population/`, and prints the mean, sigma and both 3 sigma ends from every sample's `phase_error_ps`. A sample without that figure fails the summary. At the cost of the 20-sample runs it takes about 55 CPU minutes at tt and 30 at ss. It has not been run yet.

## Results

Every figure is from the schematic with the committed detector and pump. The runs were made while the detector was being redesigned in the work tree, so each bench ran on the netlist, header and ngspice init file that `signoff sim` had written before the detector changed, through `bench/offset.py` or `bench/spur.py` with the same environment variables. One seed read both ways gave the same raw file. The ff static phase error and the first tt one are `signoff sim` runs. CPU minutes are the bench's own ngspice children, on a machine that other jobs were loading.

### Reference spur

| figure | tt | ss | ff |
|---|---|---|---|
| `ref_spur_dbc`, worst line | -42.47 dBc | -47.52 dBc | -41.22 dBc |
| worst line, at refclk duty | 125 MHz, 45.6% | 125 MHz, 45.4% | 125 MHz, 45.6% |
| line at 62.5 MHz, worst duty | -63.40 dBc | -67.18 dBc | -60.68 dBc |
| line at 125 MHz | -42.47 dBc | -47.52 dBc | -41.22 dBc |
| line at 187.5 MHz | -73.26 dBc | -75.26 dBc | -67.47 dBc |
| line at 250 MHz | -49.85 dBc | -50.60 dBc | -52.34 dBc |
| 125 / 250 MHz at 45% | -42.47 / -53.00 dBc | -47.52 / -52.01 dBc | -41.22 / -57.35 dBc |
| 125 / 250 MHz at 55% (56.0% at refclk) | -46.11 / -49.85 dBc | -53.31 / -50.60 dBc | -43.10 / -52.34 dBc |
| phase and amplitude parts at 125 MHz, 45% | -47.11 / -49.52 dBc | -55.63 / -51.85 dBc | -43.64 / -52.32 dBc |
| vtune ripple part at 125 MHz, 45 / 55% | -69.65 / -70.75 dBc | -69.74 / -73.22 dBc | -69.57 / -61.38 dBc |
| lock phase of the held-pump run | -0.97 ps | +23.45 ps | -7.64 ps |
| phase in the window, 45 / 55% | -2.68 / +0.56 ps | +3.14 / +2.67 ps | -6.05 / -3.08 ps |
| drift across the window, 45 / 55% | +0.22 / -0.12 ps | -0.70 / -0.26 ps | +0.30 / -2.34 ps |
| refclk edges off their place at the close, 45 / 55% | 0.36 / 2.35 ps | 0.30 / 1.17 ps | 0.60 / 3.78 ps |
| refclk difference between divider states | 3e-6 ps | 3e-6 ps | 3e-6 ps |
| spur with the pump off (125 MHz, 45%) | -47.06 dBc | -49.05 dBc | -46.29 dBc |
| oscillator gain, pump-off secant | 386.5 MHz/V | 354.5 MHz/V | 417.1 MHz/V |
| runs repeated without KLU | 0 | 0 | 0 |
| CPU | 3.70 min | 3.93 min | 4.82 min |

A `signoff sim` run at tt on the committed detector, before the buffer runs took both divider states, gave -42.32 dBc with lines of -65.61, -42.32, -72.65 and -49.69 dBc, in 3.38 CPU minutes. Its neighbour mean left the 55% window's edges 7.38 ps off. The 250 MHz line is the larger of 125 and 250 MHz at 55% at ss, as the design review found, but nowhere the worst line. At ss the held run's phase slid only 0.65 ps across its fit, so its lock phase of +23.4 ps is a long extrapolation, and the closed run still settled within 0.7 ps across both windows.

The logic clock's buffer works as intended. A run of the reference buffer alone at tt over 400 ns, with the divider on refclk directly and through `clkbuf`, gave an alternation of the refclk edges of ±0.51 ps and ±0.0014 ps. The buffer's driver gives 62 ps rising and 42 ps falling edges (10 to 90%) at the divider's clock.

### Static phase error

Each corner ran 20 samples at 0.32 V, trim code 7 and vtune 0.83 V. The row takes the mean and 3 sigma about it of the worst case of each sample, and both ends must lie inside ±10 ps.

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | CPU, 20 samples | source |
|---|---|---|---|---|---|---|
| tt | -3.15 ps | 3.37 ps | -13.26 ps | 6.96 ps | 10.7 min | bench on signoff's files |
| tt, earlier search constants | -3.10 ps | 3.34 ps | -13.10 ps | 6.91 ps | 11.5 min | `signoff sim` |
| ss | +0.37 ps | 5.66 ps | -16.60 ps | 17.33 ps | 5.7 min | bench on signoff's files |
| ff | -8.35 ps | 2.50 ps | -15.83 ps | -0.86 ps | 8.8 min | `signoff sim` |

| case, mean and sigma (ps) | tt | ss | ff |
|---|---|---|---|
| `own_s0` | -2.40, 3.20 | +1.11, 4.94 | -7.83, 2.13 |
| `own_s1` | -3.00, 2.76 | -0.17, 5.06 | -6.87, 2.43 |
| `hot_s0` | -2.69, 3.26 | as `own_s0` | -8.08, 2.77 |
| `hot_s1` | -3.42, 2.80 | as `own_s1` | -7.02, 2.49 |
| mean gain, fC/ps, in the same order | -0.97, -1.13, -1.01, -1.19 | -0.84, -0.58 | -1.40, -1.34, -1.40, -1.51 |
| without mismatch | -1.72, -2.26, -1.79, -2.80 | +2.92, +1.15 | -7.05, -6.15, -7.26, -6.36 |

The 125 C cases were the worst in 16, 20 and 14 of the 20 samples at tt, ss and ff. At ss the gain of state 1 (clk2g 75 ps after refclk) is 0.58 fC/ps against 0.84 fC/ps in state 0, so the same mismatch charge costs 1.45 times the phase there. The two tt runs read the same seeds with searches aimed differently and gave per-case zeros 0.23 ps rms and at most 0.71 ps apart. A second run was needed for 10 of 80 state cases at tt, 28 of 40 at ss and 5 of 80 at ff.

## Misses and open items

- The static phase error misses on the schematic at every corner. At tt the spread is 3.4 ps about -3.2 ps, at ss the spread is 5.7 ps, and at ff the mean moves to -8.3 ps. The spread has not been split by device, and 20 samples can fall well inside the population's spread (design review, finding R4-2).
- The offset bench takes 10.7 CPU minutes for 20 samples at tt against the plan's 10.
- The offset bench uses the closed loop's clk2g placement at the corner's own temperature at 125 C as well, because the CML buffer and the ÷2 are not among its cells.
- vtune is held at 0.83 V only. The net charge over 0.5 to 1.3 V (the detector review case on vtune) is not part of this bench.
- The spur meets -40 dBc on the schematic at every corner, but the specification judges it on the extracted detector and pump, which are not drawn yet. The stretch of -45 dBc is missed at tt and ff.
- With the pump off the spur is -47.1 dBc at tt, so the kick of the samplers, buffers and swing detector alone misses the plan's budget of -60 dBc at typical.
- Refclk runs at 45% and 56.0% duty, where 55% is asked. The 50% duty is not run.
- The spur bench leaves out the helper pump and PFD, so their feedthrough and the helper's capacitance on vtune are not in the figure.
- The spur bench takes 3.7 to 4.8 CPU minutes a corner against the plan's 3.
