# cml2cmos

## Design

The buffer takes the tank straight onto the gates of an NMOS pair (6/0.15, two fingers) at vdd. The tail is an 8:1 mirror of the 50 uA that flows into `ibias`, which gives 0.43 mA. Loads of `res_high_po` (1.2 kOhm) set a 0.58 V swing at each drain. Each drain is AC-coupled through 76 fF of MIM into an inverter that biases itself at its trip point through 41 kOhm of `res_high_po`. Three more inverters, tapered to 8/24 um, drive the output.

Both paths are identical. We take `outp` from the drain of the `inn` device, so it is in phase with `inp`. Weak cross-coupled inverter pairs (about a quarter of the forward stage) tie the complementary nodes after the second and third stages. They pull each edge toward the mean of the two paths and reduce the duty error that the chain builds up.

The pair sits in its own p-well on deep n-well with its bulk tied to the tail. The gates rise to vdd plus the tank swing, and with the bulk on vss the gate to bulk voltage would reach 2.29 V at 1.89 V and 0.40 V peak. With the bulk on the tail it stays near 1.2 V at tt.

| port | direction | meaning |
|---|---|---|
| `inp`, `inn` | in | tank, DC at vdd, 0.32 to 0.40 V peak a side |
| `outp`, `outn` | out | complementary CMOS clock, `outp` in phase with `inp` |
| `ibias` | in | 50 uA into the port, NMOS diode to vss |
| `vdd`, `vss` | supply | 1.8 V, ground |

The same cell serves the ADC clock and the divider clock.

## Results

All figures come from the schematic at tt, 1.8 V and 27 °C, with the inputs at 0.34 V peak and 4.000 GHz through 50 Ohm unless stated. They come from one run of the testbench in a scratch folder outside the repository (about 20 s):

`mkdir -p /tmp/run_cml2cmos && cd /tmp/run_cml2cmos && ngspice -b REPO/bench/cml2cmos_tb.sp > log.txt`

The bench exits with status 1 and prints nothing for a figure whose measure failed.

| figure | ADC load | divider load | limit |
|---|---|---|---|
| 20 to 80% rise, `outp` / `outn` | 29.8 / 29.8 ps | not measured | 40 ps |
| 20 to 80% fall, `outp` / `outn` | 29.1 / 29.1 ps | not measured | 40 ps |
| duty `outp` / `outn`, 4.0 GHz | 50.6 / 50.6% | 49.3 / 49.1% | 50 +- 3% |
| duty `outp` / `outn`, 3.6 GHz | 51.0 / 51.0% | 49.7 / 49.4% | 50 +- 3% |
| duty `outp` / `outn`, 4.4 GHz | 49.6 / 49.6% | 48.5 / 48.5% | 50 +- 3% |
| duty `outp`, swing 0.32 / 0.40 V peak | 50.6 / 50.7% | 49.3 / 49.4% | 50 +- 3% |
| delay, input zero crossing to `outp` at 0.9 V | 208 ps | | |
| input capacitance a side, charge drawn from the source | 8.8 fF | | 30 fF |
| input capacitance a side, small signal at balance | 10.5 fF | | 30 fF |
| supply current, 4.0 GHz | 3.15 mA (5.66 mW) | 2.43 mA (4.37 mW) | about 6 / 4 mW |
| supply current, 3.6 GHz | 2.95 mA (5.31 mW) | 2.29 mA (4.12 mW) | |
| supply current, 4.4 GHz | 3.29 mA (5.92 mW) | 2.53 mA (4.55 mW) | |
| peak gate to tail of the pair | 1.23 V | | |
| lowest tail voltage | 0.73 V | | 0.33 V |

The transient input capacitance projects the source current onto dv/dt of the pin over 16 whole cycles, so only the reactive charge is counted. The ADC load is the gate of a 20/0.15 nfet_01v8 and 40 fF of estimated wiring on each output. The divider instance drives the clock input of the real `tspc2` and 10 fF of wiring on `outp`, and 10 fF of wiring on `outn`. Its `q` is left unloaded and its supply is not counted. The supply current excludes the 50 uA bias.

## Notes

- The divider instance draws 4.37 mW against about 4 mW. The two instances share one cell, and the gap between them is set by the load capacitance (1.29 mW). Together they draw 10.03 mW against 10 mW.
- The `tspc2` clock input is heavier than the 8 fF that was first estimated (about 12 um of gate). An 8 fF gate load gave 49.1% and 4.31 mW instead.
- The `tspc2` on the divider instance toggles, with `q` at 2.000 GHz. The kit prints model warnings (A2 and Pdibl2) for its `nfet_01v8_lvt` devices, which do not come from this cell.
- `res_high_po` simulates at roughly 320 Ohm/sq in this kit, not 2 kOhm/sq. With the heads included, w 1.41 and l 4 give 1.2 kOhm, and w 0.35 and l 40 give 41 kOhm. The resistors are sized from these runs.
- The model has no deep n-well junction. Its capacitance sits on the tail, which moves only at twice the tank frequency.
- Duty is most sensitive to the ratio of the third stage (about 0.8% for 0.3 um of nfet width), which is where it was trimmed. The cross-coupled pairs latch and stop the outputs once they reach about half the forward stage, so they must stay weak.

## Design failures met

- A chain of three inverters after the CML stage had too little gain at 4 GHz and its outputs swung only from 0.69 to 1.83 V. A fourth stage and a wider first inverter fixed it.
- With a P/N ratio of 2 in every stage the duty was 44.8%, and with 2.5 it was 55.3%. The cross-coupled pairs were added to lower this sensitivity, and the third stage was then trimmed.
- A 1/1 um bias diode sat at 1.29 V, which left the tail device near triode with the tail at 0.8 V. Unit fingers of 2/0.5 um bring the diode to 0.95 V.

## Not run

Corners of process, supply and temperature, mismatch, the added jitter estimate (budget 0.2 ps) and layout have not been run. Every figure above comes from the schematic at tt.
