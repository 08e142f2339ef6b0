# Reference spur and static phase error benches

Both benches are Python command benches that build ngspice decks from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. They run the schematic of every block, since the detector and pump are not drawn yet. Both rows of the specification stay open until the benches run on the extracted detector and pump.

## Reference spur (`bench/spur.py`)

### Circuit

The bench runs the IP's analog top without the helper's PFD and pump, which only switch in lock. It contains:
- the transistor tank (`vco`, band 3, tail code 5) and its bias;
- the reference buffer, loaded by the detector, the logic-clock TSPC and 2 fF for the PFD's clock pin;
- the detector and pump (`sspd`, trim code 8) and the filter (`lpf`) as a closed sub-sampling loop;
- both CML buffers, the ADC's one loaded with the sampler gate (20/0.15 um) and 40 fF a side, and the divider's one driving the ÷2 that makes `clk2g` and the ÷16;
- the swing detector (`ampdet`) on the tank, clocked from the logic clock.

The helper pump's bias output ends in a diode as in the pump, and the ÷16 output drives one inverter in place of the PFD and counter inputs. Wiring caps are the top's estimates. Leaving the helper pump out drops its switch drains and their capacitance from vtune.

### Sequence

1. The reference buffer alone, with its loads, runs five refin duties (38 to 62%). The refin duty that gives 45, 50 and 55% at refclk is interpolated, with the shift of the refclk rising edge. The buffer biases itself from its first output, so a duty change moves the rising edge by about 110 ps, and the closed runs move refin to cancel it.
2. Two pump-off runs of 75 ns at vtune 0.845 V and at the predicted lock vtune measure the frequency from 45 ns on. Their secant is the oscillator's gain, and the second run places the reference so that the first closed sample falls on the loop bench's lock phase (-5.5 ps).
3. Three closed runs, one per refclk duty, start from that point, close `ss_en` at 47.5 ns and measure the three reference cycles after the first two.

The reference is a trapezoid of 0.8 V peak to peak with 1 ns edges through 50 Ohm and 2 pF, in place of the sine, so that its duty can be set. Its levels move with the duty so that its mean stays at 0.9 V.

### Reduction

`rastank.spectrum.tank_sidebands` takes the phase of the tank from every zero crossing of v(vcop)-v(vcon) and its amplitude from every half-cycle crest. A least-squares fit of a quadratic trend and twelve reference harmonics gives the phase and amplitude modulation at 125 MHz (P and A), and the two sidebands are |A ± jP|/2 of the carrier. The trend takes out the loop's slow settling and a carrier that is not exactly 4.000 GHz. `ref_spur_dbc` is the larger sideband, worst over the three duties.

The vtune ripple at each reference harmonic comes from the same fit (`harmonic_amplitudes`), and `ripple_spur_*` is 20 log10(Kvco Vk / 2fk) with the gain measured in the same run. It is the share of the spur that passes through vtune. The pump-off run gives `spur_pump_off_dbc`, the spur of the samplers' and buffers' kicks alone.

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
| `ref_spur_dbc`, worst of three duties | -40.58 dBc (45%) | -45.83 dBc (45%) | -38.82 dBc (45%) |
| spur at refclk duty 45 / 50 / 55% | -40.58 / -41.68 / -42.84 dBc | -45.83 / -48.04 / -49.69 dBc | -38.82 / -39.84 / -40.91 dBc |
| phase and amplitude parts at 50% | -45.97 / -49.31 dBc | -55.99 / -52.47 dBc | -42.02 / -51.91 dBc |
| spur with the pump off (`ss_en` low) | -49.44 dBc | -53.80 dBc | -48.12 dBc |
| vtune ripple part at 125 MHz, 50% | -53.23 dBc | -63.48 dBc | -50.96 dBc |
| oscillator gain, pump-off secant | 374.1 MHz/V | 346.6 MHz/V | 413.1 MHz/V |
| phase in the window, 50% | -14.9 ps | -5.6 ps | -17.6 ps |
| CPU | 7.3 min | 7.6 min | 8.0 min |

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
- The closed spur runs measure 16 to 40 ns after `ss_en` rises, while the tank is still settling its frequency from the start. The loop is then still pulling in (at tt its phase moves from -5.6 to -15 ps across the window), and the pump's net charge adds vtune ripple. The ripple part is -53 dBc at tt and -51 dBc at ff, where the window phase is -15 and -18 ps, and -63 dBc at ss, where it is -6 ps. So the tt and ff figures are not yet the spur of a settled lock, and ff misses -40 dBc (-38.8 dBc at 45% duty). Closing near 100 ns and measuring later would settle it, at about twice the CPU time.
- With the pump off the spur is -49.4 dBc at tt, -53.8 dBc at ss and -48.1 dBc at ff. This is the kick of the samplers, buffers and swing detector on the tank, and it alone misses the plan's budget of -60 dBc at typical.
- The offset bench runs at 125 C only. tt at 27 C and ff at -40 C are not run, so the leakage is the worst case but the detector gain at the cold end is not covered.
- vtune is held at 0.83 V only. The net charge over 0.5 to 1.3 V (the detector review case on vtune) is not part of this bench.
- The spur bench leaves out the helper pump and PFD, so their feedthrough and the helper's capacitance on vtune are not in the figure.
