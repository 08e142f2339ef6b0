# cml2cmos

## Design

The buffer takes the tank straight onto the gates of an NMOS pair (6/0.15, two fingers) at vdd. Its tail is four units of the 50 uA that flows into `ibias` (0.21 mA), and 1.9 kOhm loads of `res_high_po` give about 0.4 V at each drain. A second pair (4/0.15, eight units, 0.43 mA, 1.9 kOhm) amplifies it again. Each of its drains is AC-coupled through 76 fF of MIM into an inverter that biases itself at its trip point through 41 kOhm of `res_high_po`. Three more inverters, tapered to 6/18 um, drive the output.

The first two inverters use low-threshold devices (`nfet_01v8_lvt`, and `pfet_01v8_lvt` at its shortest length of 0.35 um). With standard devices both transistors of a self-biased inverter sit near threshold at the trip point when slow and cold at 1.71 V, and the stage has no gain left at 4 GHz. The gain of the two pairs is set by their tail currents and does not fall with the threshold voltage, so they and not the inverters carry a small tank up to a swing that switches the chain.

Both paths are identical and have no coupling between them. The path to `outp` starts at the `inp` device of the first pair and passes an even number of inversions, so `outp` is in phase with `inp`. The duty cycle is trimmed by the ratio of the third stage.

Both pairs sit in their own p-wells on deep n-well with the bulk tied to their tails. The first pair's gates rise to vdd plus the tank swing, and with the bulk on vss the gate to bulk voltage would reach 2.29 V at 1.89 V and 0.40 V peak. With the bulk on the tail it stays near 1.0 V at tt.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | tank, DC at vdd, 0.2 to 0.45 V peak a side |
| `outp`, `outn` | out | complementary CMOS clock, `outp` in phase with `inp` |
| `ibias` | in | 50 uA into the port, NMOS diode to vss |
| `vdd`, `vss` | supply | 1.8 V, ground |

The same cell serves the ADC clock and the divider clock.

## Results

The figures at tt come from one run of the testbench at tt, 1.8 V and 27 °C, with the inputs at 0.34 V peak and 4.000 GHz through 50 Ohm unless stated. It runs in a scratch folder outside the repository with the kit's ngspice init file (`ngbehavior=hsa`, as `signoff` runs), in about 13 s:

`mkdir -p /tmp/run_cml2cmos && cd /tmp/run_cml2cmos && cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit .spiceinit && ngspice -b REPO/bench/cml2cmos_tb.sp > log.txt`

The bench exits with status 1 and prints nothing for a figure whose measure failed. Without the init file the kit's low-threshold models read differently, and the ADC duty comes out at 53.2%.

| figure | ADC load | divider load | limit |
|---|---|---|---|
| 20 to 80% rise, `outp` / `outn` | 37.4 / 37.4 ps | not measured | 40 ps |
| 20 to 80% fall, `outp` / `outn` | 34.7 / 34.7 ps | not measured | 40 ps |
| duty `outp` / `outn`, 4.0 GHz | 51.5 / 51.5% | 50.2 / 50.1% | 50 +- 3% |
| duty `outp` / `outn`, 3.6 GHz | 52.0 / 52.0% | 50.7 / 50.5% | 50 +- 3% |
| duty `outp` / `outn`, 4.4 GHz | 50.9 / 50.9% | 49.8 / 49.7% | 50 +- 3% |
| duty `outp`, swing 0.32 / 0.40 V peak | 51.4 / 51.5% | 50.2 / 50.3% | 50 +- 3% |
| duty `outp`, 0.18 V peak at 4.4 GHz | 50.6% | 49.6% | |
| delay, input zero crossing to `outp` at 0.9 V | 216 ps | | |
| input capacitance a side, charge drawn from the source | 7.5 fF | | 30 fF |
| input capacitance a side, small signal at balance | 9.6 fF | | 30 fF |
| supply current, 4.0 GHz | 3.18 mA (5.73 mW) | 2.48 mA (4.46 mW) | about 6 / 4 mW |
| supply current, 3.6 GHz | 3.00 mA (5.40 mW) | 2.34 mA (4.22 mW) | |
| supply current, 4.4 GHz | 3.35 mA (6.02 mW) | 2.60 mA (4.67 mW) | |
| peak gate to tail of the first pair | 0.96 V | | |
| lowest tail voltage of the first pair | 1.00 V | | 0.33 V |

The transient input capacitance projects the source current onto dv/dt of the pin over 16 whole cycles, so only the reactive charge is counted. The ADC load is the gate of a 20/0.15 nfet_01v8 and 40 fF of estimated wiring on each output. The divider instance drives the clock input of the real `tspc2` and 10 fF of wiring on `outp`, and 10 fF of wiring on `outn`. Its `q` is left unloaded and its supply is not counted. The supply current excludes the 50 uA bias.

### Corners and crossings

The same testbench was run once at each corner's own point and at every crossing of 1.71 and 1.89 V with -40 and 125 °C. Each run had the sign-off corner's models (resistor and capacitor corners included) in place of its `.lib` line, the point's supply and temperature in its `.param vdd` and `.temp` lines, `ibias` set to the bias cell's output at that point (`bias` bench, `signoff sim`), and the kit's init file. Figures are for the ADC instance at 4.0 GHz and 0.34 V peak, and for both instances at the 0.18 V, 4.4 GHz case.

| point | bias (uA) | rise / fall (ps) | duty (%) | duty at 0.18 V, 4.4 GHz, ADC / divider (%) | power ADC / divider (mW) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 50.4 | 37.4 / 34.7 | 51.5 | 50.6 / 49.7 | 5.74 / 4.46 |
| tt, 1.71 V, -40 C | 39.2 | **40.6** / 33.1 | 49.8 | 48.9 / 49.8 | 4.85 / 3.67 |
| tt, 1.71 V, 125 C | 63.9 | **41.4** / **42.2** | 49.5 | 47.3 / 46.9 | 5.79 / 4.64 |
| tt, 1.89 V, -40 C | 40.5 | 34.6 / 29.8 | **53.1** | 52.5 / 51.2 | 5.80 / 4.42 |
| tt, 1.89 V, 125 C | 65.7 | 37.3 / 38.6 | 52.6 | 51.5 / 49.2 | 6.74 / 5.41 |
| ss, 1.71 V, 125 C | 53.3 | **46.5** / **47.7** | **46.5** | 38.0 / 42.2 | 5.10 / 4.04 |
| ss, 1.71 V, -40 C | 33.4 | **46.3** / 37.0 | **46.8** | 43.6 / 47.4 | 4.28 / 3.19 |
| ss, 1.89 V, -40 C | 34.4 | 38.5 / 32.3 | 51.5 | 50.7 / 50.1 | 5.22 / 3.89 |
| ss, 1.89 V, 125 C | 54.8 | **41.3** / **43.0** | 51.0 | 48.5 / 46.9 | 6.05 / 4.78 |
| ff, 1.89 V, -40 C | 50.3 | 31.1 / 27.5 | **53.4** | 52.9 / 51.2 | 6.54 / 5.13 |
| ff, 1.71 V, -40 C | 48.7 | 35.7 / 30.3 | 51.1 | 50.3 / 50.1 | 5.51 / 4.27 |
| ff, 1.71 V, 125 C | 81.5 | 37.4 / 37.6 | 50.7 | 49.5 / 48.4 | 6.59 / 5.39 |
| ff, 1.89 V, 125 C | 84.1 | 34.1 / 34.6 | **53.0** | 52.4 / 50.0 | 7.61 / 6.26 |

Figures in bold miss the plan's limits. The divider output toggles at 2.000 GHz at every point, and both instances toggle at 0.18 V peak and 4.4 GHz. Duty spans 46.5 to 53.4% and follows the supply, low at 1.71 V on slow devices and high at 1.89 V. Edges reach 47.7 ps at 1.71 V on slow devices. Both are listed in `signoff/pending`.

### In the IP

The `clock` bench runs the whole analog top with `en` and `preset` high, band 3 and tail code 4 (the band search's first count), the reference on its sine and the ADC load on `clkp` and `clkn`. It judges `clkp` against the tank, and the helper divider output times 32 against the tank, from 24 to 48 ns. The rows `clock_toggle`, `clock_toggle_cold`, `clock_toggle_low` and `clock_toggle_tt_cold` hold that at the three corners, at ss and -40 °C at both supply ends, at tt and 1.71 V, and at tt and -40 °C. In the `signoff sim` runs of this cell every point toggles, with the tank at 0.211 V (ss, 1.71 V, -40 °C) to 0.389 V peak (ff, 1.71 V, 27 °C) and the worst error 0.012% (tt, -40 °C).

## Notes

- The ADC instance draws 5.73 mW against about 6 mW and the divider instance 4.46 mW against about 4 mW. The two instances share one cell, and the gap between them is set by the load capacitance.
- The `tspc2` clock input is heavier than the 8 fF that was first estimated (about 12 um of gate).
- `res_high_po` simulates at roughly 320 Ohm/sq in this kit, not 2 kOhm/sq. With the heads included, w 1.41 and l 7 give 1.89 kOhm, and w 0.35 and l 40 give 41 kOhm. The resistors are sized from these runs.
- The model has no deep n-well junction. Its capacitance sits on the tails, which move only at twice the tank frequency.
- With the default threshold (`amp_sel` 8, 0.376 V) the tail search tries codes below 4 only where code 4 swings above the threshold, and the tail steps (a base of 35 units and 5, 10 and 20 more) then keep every code it tries above about 0.82 of the threshold (0.31 V) where the swing follows the tail current. The smallest swing of either search is therefore the band search's at code 4, which the `clock` bench reads in band 3. The other bands at code 4 were not run in the IP. The testbench's 0.18 V, 4.4 GHz case toggles at every point of the table above.

## Not run

Mismatch, the added jitter estimate (budget 0.2 ps) and layout have not been run. The corner figures feed the bias cell's output current from an ideal source.
