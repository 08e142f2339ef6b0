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
2. A pump-off run at 15 mV above the corner's lock vtune guess (0.945 / 1.117 / 0.820 V at tt / ss / ff) runs to the first reference edge after `ss_en` would rise (31.5 ns) and reads the frequency over the two cycles before it. Its aim is the target less the corner's step at the close (below). When it lies more than 10 MHz from that aim, a second pump-off run at the predicted vtune aims the next one.
3. A preset run at the predicted lock vtune raises `ss_en` at 31.5 ns with the detector's pump output on a source held at that vtune, while vtune itself floats on the filter. With `ss_en` the input pairs of both samplers switch on, and their gate capacitance loads the tank through the coupling caps, which slows it by 7.6, 8.3 and 7.4 MHz at tt, ss and ff at once. The preset must be read with them running, and the pump-off runs are aimed that far above the target. The run is placed so that its first closed sample falls on the corner's aim (+10.5, +10 and +5 ps at tt, ss and ff), near the zero of the held pump. An aim far from that zero leaves the cycles where the pump compresses, and the line through them missed the zero by 44 to 55 ps at ss. From the third closed cycle on the run reads the frequency over six whole cycles, and the phase at which the held pump's charge a cycle crosses zero, from a line of each cycle's charge against its sampled phase. The bench fails if that line does not restore or its zero lies more than 15 ps beyond the phases read.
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
- vtune is held at 0.945 V (the lock point at tt, from the spur bench's preset) by a source, and the net charge is the integral of its current over one reference cycle, from 0.8 ns before the edge.

The trim code is 7. The gain trim holds the product of detector gain and Kvco, and the highest Kvco (432 MHz/V in band 0 at -40 C against 365 MHz/V in band 3 at tt) at the lowest swing (0.32 V against about 0.35 V) calls for about one step below code 8. This is the lowest detector gain in lock and so the largest phase error for a given charge.

The main sampler is open at time zero, so its hold nodes float in the operating point. The bench starts `holdp`, `holdn`, `holdp_dummy` and `holdn_dummy` at 0.4 V, near where they run, and the reference buffer's coupling node `a` where the buffer alone runs. `vcm` is left to the operating point, because an initial condition on it is released at time zero and takes some 20 ns to recover.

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

Each temperature starts with a run of the reference buffer alone over 12 cycles, loaded by copies of the sampler switch gates behind their gate resistors and the pulser's input gate, at a 50 ps step (0.05 mV from a 10 ps step). It gives the buffer's coupling node at the start of a run and its delay, which places the tank. The detector run then starts that node where the buffer alone runs. Its edges still move by about 38, 32, 28 and 26 ps in the first four cycles at tt, because the node sits some mV away from the value that the buffer alone settles to, so the first run aims each cycle through a table of that drift and of the typical zero, for the corner's own temperature and for 125 C (from the 20 samples at tt, 1.5 ps apart at 1 sigma).

One detector run measures a pair of cycles 6 ps apart in each divider state, aimed at the corner's typical zero, with clk2g switched to the other state half a period before the third cycle. The tank rings up for 5 ns before the first edge. The charge a cycle is close to linear within ±10 ps, so a state's zero is read between a bracketing pair no more than 8 ps apart, or from the line of its two points of least charge where the zero lies within 3 ps of one of them. A state without a zero gets a second run of two cycles aimed at its predicted zero, each cycle placed through the phase that the same cycle had in the run before, at most three runs a temperature. The bow of the charge against phase costs up to 0.1 ps at tt and 0.15 ps at ss in the known-answer tests. The runs use a 10 ps step because the tank is a driven source here, and a 5 ps step moved the zero by 0.16 to 0.26 ps at tt.

On the first detector, without mismatch at tt and 125 C, this search gave -1.79 and -2.80 ps in states 0 and 1, against -2.47 ps from the earlier search of single fourth cycles with clk2g 250 ps after refclk, which is close to state 1. Two searches of the same 20 seeds at tt, aimed differently, gave per-case zeros 0.23 ps rms and at most 0.71 ps apart.

Each run of the bench is one mismatch sample. The sign-off command sets `MC_MM_SWITCH=1` and `.option seed=N` in the header for sample N, and its own `.spiceinit` (`ngbehavior=hsa`, no model check). A deck run without that init file draws different mismatch, and at ss every sample then stops on a negative `Pclm` in the bias block.

### Population

`make offset-population` runs 100 samples at tt and at ss, each corner in its own folder under `build/offset-population/`, and prints the mean, sigma and both 3 sigma ends from every sample's `phase_error_ps`. A sample without that figure fails the summary. At the cost of the 20-sample runs it takes about 55 CPU minutes at tt and 30 at ss. It has not been run yet.

## Results

Every figure is from the schematic of the redesigned detector and pump (200 fF coupling, five-flip-flop pulser), run with `signoff sim signoff/rastank.toml BENCH --corner C` (runs `spur_tt1`, `spur_ss3`, `spur_ff`, `off_tt`, `off_ss` and `off_ff`). CPU minutes are the bench's own ngspice children. The tt spur run placed its preset at -5.5 ps with a close step of -8.0 MHz, before the per-corner aims above were set, and was not run again with them.

### Reference spur

| figure | tt | ss | ff |
|---|---|---|---|
| `ref_spur_dbc`, worst line | -54.17 dBc | -52.03 dBc | -53.30 dBc |
| worst line, at refclk duty | 250 MHz, 45.5% | 250 MHz, 56.0% | 250 MHz, 45.6% |
| line at 62.5 MHz, worst duty | -63.35 dBc | -62.75 dBc | -59.86 dBc |
| line at 125 MHz | -57.98 dBc | -55.81 dBc | -55.80 dBc |
| line at 187.5 MHz | -74.09 dBc | -72.48 dBc | -70.52 dBc |
| line at 250 MHz | -54.17 dBc | -52.03 dBc | -53.30 dBc |
| spur with the pump off (125 MHz, 45%) | -48.53 dBc | -46.18 dBc | -46.44 dBc |
| frequency step when `ss_en` rises | -7.65 MHz | -8.29 MHz | -7.43 MHz |
| lock vtune | 0.9457 V | 1.1172 V | 0.8200 V |
| lock phase of the held-pump run | +10.54 ps | +13.58 ps | +10.77 ps |
| phase in the window, 45 / 56% | +12.37 / +14.09 ps | +18.49 / +20.91 ps | +12.26 / +14.50 ps |
| drift across the window, 45 / 56% | -0.35 / +1.10 ps | +1.21 / +1.35 ps | -0.66 / -1.32 ps |
| refclk edges off their place at the close, 45 / 56% | 1.62 / 4.05 ps | 1.65 / 3.32 ps | 2.07 / 5.02 ps |
| vtune ripple part at 125 MHz, 45 / 56% | -72.47 / -64.18 dBc | -74.57 / -66.02 dBc | -65.91 / -59.90 dBc |
| oscillator gain, pump-off secant | 404.8 MHz/V | 362.9 MHz/V | 432.4 MHz/V |
| runs repeated without KLU | 0 | 0 | 0 |
| CPU | 3.67 min | 3.46 min | 4.19 min |

At ff the first pump-off run lay more than 10 MHz from its aim, so a second one ran. The 125 MHz line fell by 12 to 15 dB against the first detector, and the 250 MHz line is now the worst at every corner. The spur with the pump off is still over the plan's -60 dBc.

### Static phase error

Each corner ran 20 samples at 0.32 V, trim code 7 and vtune 0.945 V. The row takes the mean and 3 sigma about it of the worst case of each sample, and both ends must lie inside ±10 ps.

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | CPU, 20 samples |
|---|---|---|---|---|---|
| tt | +13.60 ps | 1.91 ps | +7.87 ps | **+19.34 ps** | 15.4 min |
| ss | +15.32 ps | 2.26 ps | +8.54 ps | **+22.10 ps** | 6.4 min |
| ff | +16.59 ps | 1.90 ps | **+10.88 ps** | **+22.30 ps** | 11.4 min |

| case, mean and sigma (ps) | tt | ss | ff |
|---|---|---|---|
| `own_s0` | +7.25, 1.69 | +15.31, 2.26 | +5.89, 1.59 |
| `own_s1` | +7.32, 1.74 | +14.77, 2.08 | +5.51, 1.57 |
| `hot_s0` | +13.59, 1.92 | as `own_s0` | +16.58, 1.90 |
| `hot_s1` | +13.50, 1.91 | as `own_s1` | +16.47, 1.93 |
| mean gain, fC/ps, in the same order | -1.01, -1.00, -0.79, -0.71 | -0.70, -0.69 | -1.22, -1.22, -0.91, -0.90 |

A run without mismatch at tt gave +7.36 / +7.32 ps at 27 C and +13.96 / +13.78 ps at 125 C. The 125 C cases were the worst in every sample at every corner. At tt the first run at 125 C landed about 11 ps off its aim, because the edge-drift table then came from a run without mismatch at a low drive, so 33 of 80 state cases took a second run. The table now holds the mean of those 20 samples (1.5 ps apart at 1 sigma), and tt has not been run again with it. The population run of 100 samples was not made.

## Misses and open items

- The static phase error misses on the schematic at every corner, now by its mean. The nominal zero moved from about -2 ps on the first detector to +7.3 ps at 27 C and +13.6 ps at 125 C at tt, while the spread fell to 1.9 to 2.3 ps. The closed spur runs also sit at +12 to +21 ps. The shift has not been split between the detector, the reference buffer driving the new switch load, the clock placement and temperature.
- The offset bench takes 15.4 CPU minutes for 20 samples at tt and 11.4 at ff against the plan's 10.
- The offset bench uses the closed loop's clk2g placement at the corner's own temperature at 125 C as well, because the CML buffer and the ÷2 are not among its cells. The placements were read on the first detector.
- vtune is held at 0.945 V only. The net charge over 0.5 to 1.3 V is not part of this bench.
- The spur meets -40 and -45 dBc on the schematic at every corner, but the specification judges it on the extracted detector and pump, which are not drawn yet.
- With the pump off the spur is -48.5 dBc at tt, so the kick of the samplers, buffers and swing detector alone misses the plan's budget of -60 dBc at typical.
- The tank slows by 7.4 to 8.3 MHz when `ss_en` rises, because the samplers' input pairs switch on. The helper loop hands over with that step still to be pulled in.
- Refclk runs at 45% and 56.0% duty, where 55% is asked. The 50% duty is not run.
- The spur bench leaves out the helper pump and PFD, so their feedthrough and the helper's capacitance on vtune are not in the figure.
- The spur bench takes 3.5 to 4.2 CPU minutes a corner against the plan's 3.
