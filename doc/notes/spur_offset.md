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
2. A pump-off run at 15 mV above the loop bench's vtune guess runs to the first reference edge after `ss_en` would rise (31.5 ns) and reads the frequency over the two cycles before it. When it lies more than 10 MHz from the target (ss and ff), a second pump-off run at the predicted vtune aims the next one.
3. A preset run at the predicted lock vtune raises `ss_en` at 31.5 ns with the detector's pump output on a source held at that vtune, while vtune itself floats on the filter. The detector's tail, which `ss_en` switches on, slows the tank by about 0.4 MHz at tt, most of it at once, so the preset must be read with it running. From the third closed cycle on the run reads the frequency over six whole cycles, and the phase at which the held pump's charge a cycle crosses zero, from a line of each cycle's charge against its sampled phase. The bench fails if that line does not restore or its zero lies more than 15 ps beyond the phases read.
4. One closed run starts from that vtune with the first closed sample on that lock phase, at 45% refclk duty, and closes `ss_en` at 31.5 ns. After 3 cycles it measures a window of 4 cycles, then steps refclk to 55%, settles 4 cycles and measures a second window of 4 cycles. It stops 1.5 ns after its last edge.

Every run uses refclk at 45% until `ss_en` rises, so the pump-off, preset and closed runs are identical up to then. The preset run uses the closed run's gridded reference after the close, because the plain reference's refclk edges still drift by up to 20 ps a cycle while the buffer's self-bias settles. The runs solve with KLU, and each run's stop time is checked. The duty step moves the buffer's bias, which would drag refclk's rising edge across the following cycles. A run of the buffer alone with the same steps measures that drag edge by edge, and the closed run's refin edges are moved to cancel it. `edge_shift_*` prints how far refclk's rising edges in each window still stand from their place at the close.

The reference is a trapezoid of 0.8 V peak to peak with 1 ns edges through 50 Ohm and 2 pF, in place of the sine, so that its duty can be set. Its levels move with the duty, and its mean stays within 20 mV of 0.9 V from 40 to 60% duty.

### Reduction

`rastank.spectrum.tank_sidebands` takes the phase of the tank from every zero crossing of v(vcop)-v(vcon) and its amplitude from every half-cycle crest. A least-squares fit of a quadratic trend and twelve reference harmonics gives the phase and amplitude modulation at 125 MHz (P and A), and the two sidebands are |A ± jP|/2 of the carrier. The trend takes out the loop's slow settling and a carrier that is not exactly 4.000 GHz. `ref_spur_dbc` is the larger sideband, worst over the two duties.

The swing detector is clocked at 62.5 MHz and moves the tank's phase by about a picosecond on alternate cycles. Every window therefore spans an even number of reference cycles, so that this sideband is orthogonal to the 125 MHz fit.

The vtune ripple at each reference harmonic comes from the same fit (`harmonic_amplitudes`), and `ripple_spur_*` is 20 log10(Kvco Vk / 2fk) with the gain measured in the same run. It is the share of the spur that passes through vtune, and it grows with the pump's net charge a cycle, so it shows how far the window is from a settled lock. `drift_*` is the phase error of the last two reference edges of a window less that of its first two (`window_drift`), and `window_drift_ps` is the largest over the windows. `spur_pump_off_dbc` comes from the two cycles before the close in the preset run, the spur of the samplers' and buffers' kicks alone, with `ss_en` already high for the last 2.5 ns of them.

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

Each run lasts four reference cycles, and the zero is read from the fourth alone. The reference buffer's input bias dips 35 mV when the sine starts and recovers with about 17 ns, and the zero follows it: against 12-cycle runs without mismatch, the second cycle is off by -0.2, +2.1 and -1.1 ps at tt, ss and ff, and the fourth by at most 0.3 ps. The sampler's coupled node is reset through 5 kOhm within each track phase, so nothing is held from one cycle to the next. The first run is aimed at the corner's typical buffer delay (0.301, 0.380 and 0.225 ns at tt, ss and ff) and the second through the low end of the corner's measured gain. Each later run is aimed through the two points nearest zero charge, 15% of its step past the predicted zero, so that it lands on the far side. The zero is interpolated only between a bracketing pair no more than 8 ps apart, at most five runs a sample. The runs solve with KLU, which gave the same zeros to the printed digits for 4% less CPU. Without mismatch, two runs were enough at tt and at ss, where the buffer is about 75 ps slower. With the first cut of the detector at tt and without mismatch, a search of four runs on the last cycle alone gave -2.818 ps and a search like this one -2.858 ps. The runs use a 10 ps step because the tank is a driven source here, and a 5 ps step moved the zero by 0.16 to 0.26 ps at tt.

Each run of the bench is one mismatch sample. The sign-off command sets `MC_MM_SWITCH=1` and `.option seed=N` in the header for sample N, and the kit draws each device's mismatch in its own subcircuit. Samples 1 and 2 at tt gave -5.99 and -5.11 ps in the CI run, and the 20 samples spread from -7.91 to +2.08 ps, so the draws differ from seed to seed.

### Temperature

Every run is at 125 C, where the off-state leakage into vtune is worst, whatever the corner's own temperature. The deck's `.temp` line after the header overrides the corner's (27 C at tt, -40 C at ff), and process and supply stay the corner's. The corner's own temperature is not run.

## Results

All figures are from the schematic, in the CI run on a clean clone of commit 0f399d4 (`make test`). CPU minutes are the bench's own ngspice children.

### Reference spur

| figure | tt | ss | ff |
|---|---|---|---|
| `ref_spur_dbc`, worse of the two duties | -42.33 dBc (45.6%) | -49.86 dBc (45.4%) | -41.03 dBc (45.6%) |
| spur at refclk duty 45 / 55% | -42.33 / -45.88 dBc | -49.86 / -53.12 dBc | -41.03 / -43.08 dBc |
| phase and amplitude parts at 45% | -46.89 / -49.55 dBc | -61.26 / -52.10 dBc | -43.43 / -52.29 dBc |
| vtune ripple part at 125 MHz, 45 / 55% | -70.95 / -71.19 dBc | -54.05 / -66.94 dBc | -64.80 / -60.80 dBc |
| lock phase of the held-pump run | -2.20 ps | +0.13 ps | -10.05 ps |
| phase in the window, 45 / 55% | -2.86 / +0.20 ps | +11.90 / +1.15 ps | -7.50 / -3.50 ps |
| drift across the window, 45 / 55% | +0.03 / -0.40 ps | -6.37 / -2.18 ps | +1.17 / -2.41 ps |
| refclk edges off their place at the close, 45 / 55% | 2.32 / 4.92 ps | 0.30 / 2.01 ps | 0.84 / 4.05 ps |
| spur with the pump off (45%, cycles before the close) | -47.09 dBc | -49.14 dBc | -46.35 dBc |
| tank step at the close, held-pump run | -0.44 MHz | -0.01 MHz | -1.30 MHz |
| oscillator gain, pump-off secant | 385.7 MHz/V | 347.5 MHz/V | 417.1 MHz/V |
| CPU | 3.47 min | 3.72 min | 4.15 min |

### Static phase error

Each corner ran 20 samples at 125 C, trim code 7, 0.32 V and vtune 0.83 V. The row takes the mean and 3 sigma about it, and both ends must lie inside ±10 ps.

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | CPU, 20 samples |
|---|---|---|---|---|---|
| tt | -3.10 ps | 2.83 ps | -11.59 ps | 5.40 ps | 7.4 min |
| ss | -0.85 ps | 4.68 ps | -14.89 ps | 13.19 ps | 7.4 min |
| ff | -6.82 ps | 2.33 ps | -13.81 ps | 0.17 ps | 6.9 min |

## Misses and open items

- The static phase error misses on the schematic. At tt the mean is -3.1 ps and the spread 2.8 ps, so mean less 3 sigma reaches -11.6 ps. At ss the detector gain at trim code 7 is about half that at tt, so the same charge offsets are worth about twice as many ps and 3 sigma reaches 14.0 ps. At ff the spread is 2.3 ps but the mean moves to -6.8 ps, and mean less 3 sigma reaches -13.8 ps. The spread has not been split by device. The mean includes the delay of the detector's own clock inverter, which was not measured apart.
- The spur meets -40 dBc on the schematic at every corner, but the specification judges it on the extracted detector and pump, which are not drawn yet.
- At ss the closed run starts at +19.4 ps against the placed +0.13 ps, because the tank's phase at the close follows the reference's timing while the tank starts, so the loop is still pulling across the 45% window (drift -6.4 ps, vtune ripple part -54.0 dBc under a -49.9 dBc spur). Starting the reference buffer at its running bias, as the ten-cycle bench does, is the next thing to try.
- Refclk runs at 45% and 55% only. The 50% duty is not run, because it lay between the two ends at every corner in the earlier three-run bench.
- With the pump off the spur is -47.1 dBc at tt, -49.1 dBc at ss and -46.4 dBc at ff at 45% duty. This is the kick of the samplers, buffers and swing detector on the tank, and it alone misses the plan's budget of -60 dBc at typical.
- The offset bench runs at 125 C only. tt at 27 C and ff at -40 C are not run, so the leakage is the worst case but the detector gain at the cold end is not covered.
- vtune is held at 0.83 V only. The net charge over 0.5 to 1.3 V (the detector review case on vtune) is not part of this bench.
- The spur bench leaves out the helper pump and PFD, so their feedthrough and the helper's capacitance on vtune are not in the figure.
- The spur bench takes 3.5 to 4.2 CPU minutes a corner against the plan's 3.
