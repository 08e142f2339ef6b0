# Reference spur and static phase error benches

Both benches are Python command benches that build ngspice decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. They run the schematic of every block, since the detector and pump are not drawn yet. Both rows of the specification stay open until the benches run on the extracted detector and pump.

## Reference spur (`bench/spur.py`)

### Circuit

The bench runs the IP's analog top without the helper's PFD and pump, which only switch in lock. It contains:
- the transistor tank (`vco`, band 3, tail code 5) and its bias;
- the reference buffer, loaded by the detector, the logic-clock TSPC and 2 fF for the PFD's clock pin;
- the detector and pump (`sspd`, trim code 8) and the filter (`lpf`) as a closed sub-sampling loop;
- both CML buffers, the ADC's one loaded with the sampler gate (20/0.15 um) and 40 fF a side, and the divider's one driving the ÷2 that makes `clk2g`;
- the swing detector (`ampdet`) on the tank, clocked from the logic clock.

The ÷16 drives only the helper PFD and the counter, so it is replaced by the four clock gates of its first stage, which are its load on `clk2g`. The helper pump's bias output ends in a diode as in the pump. Wiring caps are the top's estimates. Leaving the helper pump out drops its switch drains and their capacitance from vtune.

### Sequence

1. The reference buffer alone, with its loads, runs three refin duties (38, 50 and 62%). The refin duty that gives 45 and 55% at refclk is interpolated, with the shift of the refclk rising edge. The buffer biases itself from its first output, so a duty change moves the rising edge by about 110 ps.
2. Two pump-off runs at vtune 0.845 V and at the predicted lock vtune run to the first reference edge after `ss_en` would rise (31.5 ns) and read the frequency over the two cycles before it. Their secant is the oscillator's gain, and the second run places the reference so that the first closed sample falls on the loop bench's lock phase (-5.5 ps).
3. One closed run starts from that point at 45% refclk duty and closes `ss_en` at 31.5 ns. After 8 cycles it measures a window of 4 cycles, then steps refclk to 55%, settles 5 cycles and measures a second window of 4 cycles.

Every run uses refclk at 45% until `ss_en` rises, so the pump-off runs and the closed run are identical up to then. The duty step moves the buffer's bias, which would drag refclk's rising edge across the following cycles. A run of the buffer alone with the same steps measures that drag edge by edge, and the closed run's refin edges are moved to cancel it. `edge_shift_*` prints how far refclk's rising edges in each window still stand from their place at the close.

The reference is a trapezoid of 0.8 V peak to peak with 1 ns edges through 50 Ohm and 2 pF, in place of the sine, so that its duty can be set. Its levels move with the duty, and its mean stays within 20 mV of 0.9 V from 40 to 60% duty.

### Reduction

`rastank.spectrum.tank_sidebands` takes the phase of the tank from every zero crossing of v(vcop)-v(vcon) and its amplitude from every half-cycle crest. A least-squares fit of a quadratic trend and twelve reference harmonics gives the phase and amplitude modulation at 125 MHz (P and A), and the two sidebands are |A ± jP|/2 of the carrier. The trend takes out the loop's slow settling and a carrier that is not exactly 4.000 GHz. `ref_spur_dbc` is the larger sideband, worst over the two duties.

The swing detector is clocked at 62.5 MHz and moves the tank's phase by about a picosecond on alternate cycles. Every window therefore spans an even number of reference cycles, so that this sideband is orthogonal to the 125 MHz fit.

The vtune ripple at each reference harmonic comes from the same fit (`harmonic_amplitudes`), and `ripple_spur_*` is 20 log10(Kvco Vk / 2fk) with the gain measured in the same run. It is the share of the spur that passes through vtune, and it grows with the pump's net charge a cycle, so it shows how far the window is from a settled lock. `drift_*` is the phase error of the last two reference edges of a window less that of its first two (`window_drift`), and `window_drift_ps` is the largest over the windows. The pump-off run gives `spur_pump_off_dbc`, the spur of the samplers' and buffers' kicks alone.

## Static phase error (`bench/offset.py`)

### Definition

The static phase error is the phase at which the net charge a reference cycle into vtune is zero, with the pump, its dummy and the helper pump's leakage all counted. It is printed as the refclk rising edge at the detector minus the tank's falling zero crossing, the same sign as `loop.final_phase_ps`, so a negative figure means the tank crosses after the edge. The delay of the detector's own clock inverter is part of it, because nothing trims it out.

### Circuit

- Each tank side is a parallel RLC to vdd (150 Ohm, 3 pF, Q about 11 at 4.000 GHz) driven by a sine current. The sampler's kick then sees the tank's own impedance. The drive is set for 0.32 V peak on the loaded tank, and the bench fails if any run is more than 3% off.
- The reference buffer is driven by the specification's sine through 50 Ohm and 2 pF.
- `clk2g` is a 2 GHz pulse source with 40 ps edges through 100 Ohm, and up and dn carry 200 ps PFD reset pulses at each reference edge.
- The helper pump has `help_en` and `preset` low and its bias from the `bias` block. The filter sits on vtune.
- vtune is held at 0.83 V (the loop's lock point at tt) by a source, and the net charge is the integral of its current over one reference cycle, from 0.8 ns before the edge.

The trim code is 7. The gain trim holds the product of detector gain and Kvco, and the highest Kvco (432 MHz/V in band 0 at -40 C against 365 MHz/V in band 3 at tt) at the lowest swing (0.32 V against about 0.35 V) calls for about one step below code 8. This is the lowest detector gain in lock and so the largest phase error for a given charge.

### Search

Each run lasts four reference cycles. The reference buffer is still settling its bias, so its edge moves by some tens of ps from one cycle to the next, and each of the last two cycles gives its own point of phase and charge. The sampler's coupled node is reset through 5 kOhm within each track phase, so nothing is held from one cycle to the next. The first run is aimed with the typical buffer delay. Each later run is aimed at the zero that the points so far predict, or at zero phase while fewer than two points lie within ±40 ps (the sampled sine turns over at 62.5 ps). The search stops once the points in that range bracket zero charge, and the zero is interpolated between the bracketing pair. Without mismatch, two runs were enough at tt and at ss, where the buffer is about 75 ps slower. With the first cut of the detector at tt and without mismatch, a search of four runs on the last cycle alone gave -2.818 ps and a search like this one -2.858 ps. The runs use a 10 ps step because the tank is a driven source here, and a 5 ps step moved the zero by 0.16 ps at tt.

Each run of the bench is one mismatch sample. The sign-off command sets `MC_MM_SWITCH=1` and `.option seed=N` in the header for sample N, and the kit draws each device's mismatch in its own subcircuit. Samples 1 and 2 at tt gave -6.04 and -5.16 ps, and the 20 samples spread from -7.91 to +1.86 ps, so the draws differ from seed to seed.

### Temperature

Every run is at 125 C, where the off-state leakage into vtune is worst, whatever the corner's own temperature. The deck's `.temp` line after the header overrides the corner's (27 C at tt, -40 C at ff), and process and supply stay the corner's. The corner's own temperature is not run.

## Results

All figures are from the schematic, run one bench and one corner at a time with `signoff sim -j 1 signoff/rastank.toml BENCH --corner C`. CPU minutes are the bench's own ngspice children.

### Reference spur

| figure | tt | ss | ff |
|---|---|---|---|
| `ref_spur_dbc`, worst of the two duties | -42.32 dBc (45.8%) | -49.89 dBc (45.7%) | -39.43 dBc (45.7%) |
| spur at refclk duty 45 / 55% | -42.32 / -44.47 dBc | -49.89 / -53.18 dBc | -39.43 / -40.21 dBc |
| phase and amplitude parts at 45% | -46.95 / -49.37 dBc | -62.37 / -52.22 dBc | -41.54 / -51.81 dBc |
| vtune ripple part at 125 MHz, 45 / 55% | -61.52 / -61.23 dBc | -59.72 / -76.91 dBc | -49.70 / -50.50 dBc |
| phase in the window, 45 / 55% | -6.75 / -6.37 ps | 8.54 / 0.71 ps | -20.46 / -18.59 ps |
| drift across the window, 45 / 55% | -2.76 / -0.77 ps | -4.98 / -1.04 ps | -4.23 / -1.93 ps |
| refclk edges off their place at the close, 45 / 55% | 3.04 / 4.62 ps | 0.57 / 2.12 ps | 0.81 / 4.11 ps |
| spur with the pump off (`ss_en` low, 45%) | -47.87 dBc | -49.96 dBc | -46.25 dBc |
| oscillator gain, pump-off secant | 380.7 MHz/V | 347.0 MHz/V | 413.0 MHz/V |
| CPU | 3.56 min | 3.75 min | 3.80 min |

Each column comes from `signoff sim build/dev/spurfix.toml spur --corner C -j 1`, a private configuration that only includes `signoff/rastank.toml`, run one corner at a time.

Every spur run used the reworked detector (gain about 1.2 fC/ps at code 8, second mirror 4.3 um, cascodes 12 and 40 um) and the rescaled filter (R1 1.78 kOhm, C1 270 pF, C2 0.4 pF).

### Static phase error

Each corner ran 20 samples at 125 C, trim code 7, 0.32 V and vtune 0.83 V. The row takes the mean and 3 sigma about it, and both ends must lie inside ±10 ps.

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | range of samples | detector gain | CPU, 20 samples |
|---|---|---|---|---|---|---|---|
| tt | -2.99 ps | 2.94 ps | -11.82 ps | 5.83 ps | | 1.13 fC/ps | 8.3 min |
| ss | -0.71 ps | 4.88 ps | -15.33 ps | 13.92 ps | -8.71 to 8.98 ps | 0.63 fC/ps | 9.9 min |
| ff | -6.79 ps | 2.32 ps | -13.77 ps | 0.18 ps | -10.81 to -2.74 ps | 1.62 fC/ps | 12.5 min |

The ss and ff rows come from bench runs on the same detector as the spur runs, and the CI run on a clean clone printed the same ss and ff figures. The tt row comes from that CI run, on the present detector. The tt range of samples and CPU are from an earlier run on the revision before it (second mirror 4.58 um, cascodes 8 and 24 um), where the mean was -3.22 ps and sigma 2.79 ps.

## Misses and open items

- The static phase error misses on the schematic. At tt the mean is -3.0 ps and the spread 2.9 ps, so mean less 3 sigma reaches -11.8 ps. At ss the detector gain at trim code 7 falls to 0.63 fC/ps against 1.13 at tt, so the same charge offsets are worth about twice as many ps and 3 sigma reaches 14.6 ps. At ff the spread is 2.3 ps but the mean moves to -6.8 ps, and mean less 3 sigma reaches -13.8 ps. The spread has not been split by device. The mean includes the delay of the detector's own clock inverter, which was not measured apart.
- The 45% window opens 8 cycles after `ss_en` rises. At ss and ff the loop is still moving there (drift -5.0 and -4.2 ps across the window). At ff the pump's net charge puts a vtune ripple part of -49.7 dBc under a spur of -39.4 dBc, because the window phase (-20.5 ps) is still 15 ps from the placed start and the loop is still pulling towards its own lock phase. The tank's own start-up drift (0.2 to 0.4 MHz from 50 to 200 ns, oscillator bench) is a frequency ramp for the loop. At 2 MHz/us it leaves about 10 ps of lag by an estimate from C1 and the detector gain, so a window this early can't be a settled lock. Closing later costs about 0.75 CPU-s a ns of run.
- Refclk runs at 45% and 55% only. The 50% duty is not run, because it lay between the two ends at every corner in the earlier three-run bench.
- With the pump off the spur is -47.9 dBc at tt, -50.0 dBc at ss and -46.3 dBc at ff at 45% duty. This is the kick of the samplers, buffers and swing detector on the tank, and it alone misses the plan's budget of -60 dBc at typical.
- The offset bench runs at 125 C only. tt at 27 C and ff at -40 C are not run, so the leakage is the worst case but the detector gain at the cold end is not covered.
- vtune is held at 0.83 V only. The net charge over 0.5 to 1.3 V (the detector review case on vtune) is not part of this bench.
- The spur bench leaves out the helper pump and PFD, so their feedthrough and the helper's capacitance on vtune are not in the figure.
