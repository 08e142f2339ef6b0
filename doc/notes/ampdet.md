# ampdet: swing detector

## Design

Each tank side is coupled through an 18 fF MIM onto the gate of an NMOS follower, and both gates are biased from the ladder node `bias_detector` through 50 kOhm `res_high_po`. The two followers share the hold node `peak`, so `peak` follows the higher crest of the two sides. A replica of the follower pair, sink and hold capacitor has its gates on the selected ladder tap (`threshold`). The follower Vgs, its body effect and the sink current appear on both sides and cancel, so the trip amplitude is set by the voltage between the selected tap and `bias_detector`, divided by the detector gain (about 0.67). A StrongARM latch on `clk` compares `peak` with `replica`, and a NAND latch holds the result until the next rising edge. `amp_hi` is high when the swing is above the selected threshold.

| port | direction | function |
|---|---|---|
| vcop, vcon | in | tank, DC at vdd, AC-coupled inside |
| clk | in | decision on the rising edge |
| s0 to s3 | in | threshold code, s0 is the least significant bit |
| amp_hi | out | swing above the selected threshold |
| vdd, vss | supply | 1.8 V, ground |

## Ladder reference

The tank swing is set by the tail current and does not follow vdd, so the tap voltages must not follow it either. The ladder used to run from vdd to vss, and every tap step was then a fixed fraction of vdd. It now runs from vdd to the node `reference`, which sits one gate-source voltage of the diode `xmref` below vdd. `xmref` is an `nfet_01v8` (2/1) with its bulk on its source, so it needs its own p-well on deep n-well in layout. It carries about 24 uA from the resistor `xrref_sink`, close to the current at which its Vgs does not move with temperature (about 0.91 V at tt). The ladder current is that Vgs over the ladder resistance, and the tap steps are ratios of `res_high_po`, so the resistor corner cancels.

The diode current still rises with vdd, because `xrref_sink` sees vdd minus Vgs. Without further help the trips moved by 2.2 to 4.1% from 1.71 to 1.89 V (first cut, testbench at tt). The follower sink reference `xrref` therefore hangs from `tap15` instead of vdd. Its current also rises with vdd and drops across the top resistor `xrlt`, which takes back most of the rise of the ladder span. No device is added for this. The cost is that the span is now a little more sensitive to the Vgs of `xmref` over temperature and process.

The change adds two devices (`xmref`, `xrref_sink`) and about 25 uA. The detector gates now sit near 1.29 V at 1.8 V (operating point at tt, was 1.38 V) and follow vdd, as the replica gates do.

## Results

The testbench finds the trip amplitude of codes 0, 7 and 15 by bisection over the single-ended tank peak, between 0.8 and 1.2 times the ideal trip in eight steps (0.16% of the ideal trip). It does this at the corner's own supply and at 1.71, 1.8 and 1.89 V. The tank is two complementary 4 GHz sources about vdd through 50 Ohm, `clk` is a 62.5 MHz pulse with 40 ps edges through 100 Ohm, and the decision taken at 24 ns is read. The supply shift of a code is the spread of its three trips as a share of its trip at 1.8 V, and `threshold_supply_pct` is the largest of the three codes. A trip that never leaves its bracket, or a failed measure, leaves every trip figure unprinted.

All figures are from the schematic with estimated wiring, run one at a time with `signoff sim signoff/rastank.toml ampdet --corner C` (ss at 125 C with high resistor and capacitor, ff at -40 C with low).

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| trip at code 0 / 7 / 15, corner supply (V) | 0.2881 / 0.3660 / 0.4611 | 0.2868 / 0.3688 / 0.4596 | 0.2772 / 0.3791 / 0.4819 | 0.280 / 0.364 / 0.460 |
| worst threshold error, corner supply (%) | 2.89 | 2.42 | 4.77 | 4 |
| threshold span, code 15 less code 0 (V) | 0.1730 | 0.1729 | 0.2048 | 0.18 |
| supply shift of code 0 / 7 / 15 (%) | 3.34 / 0.78 / 0.94 | 3.10 / 2.85 / 2.74 | 2.60 / 4.04 / 4.02 | |
| `threshold_supply_pct` (%) | 3.34 | 3.10 | 4.04 | at most 4 |
| tank load per side at 4 GHz, small signal (fF) | 3.36 | 3.55 | 3.19 | |
| supply current, code 7 at 0.37 V (uA) | 64.4 (116 uW) | 51.6 (88 uW at 1.71 V) | 81.4 (154 uW at 1.89 V) | |

| trips at 1.71 / 1.8 / 1.89 V (V) | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt | 0.2785 / 0.2881 / 0.2807 | 0.3643 / 0.3660 / 0.3671 | 0.4582 / 0.4611 / 0.4625 |
| ss | 0.2868 / 0.2960 / 0.2894 | 0.3688 / 0.3796 / 0.3728 | 0.4596 / 0.4726 / 0.4654 |
| ff | 0.2811 / 0.2846 / 0.2772 | 0.3643 / 0.3660 / 0.3791 | 0.4632 / 0.4647 / 0.4819 |

## Caveats

- At ff (-40 C) the trips of codes 7 and 15 rise by about 3.6% from 1.8 to 1.89 V while code 0 falls, and the ladder's own span moves by less than 1% there (operating point). The cause lies in the detector or the comparator and was not found. It puts the worst threshold error at ff near 4.8% and the supply shift at ff at 4.04%, so both are missed there.
- The trip is not monotonic in vdd. At ss the trips at 1.8 V sit 2.5 to 3% above those at 1.71 and 1.89 V, and at tt code 0 does the same. The bench's tank and clock are commensurate, so every decision sees the same phase of the 8 GHz ripple on `peak`, and a change of supply moves the comparator's sampling instant on it. This is why the shift is taken as a spread of three supplies and not as the difference of the two ends.
- Only three codes and three supplies are run. Temperature is only that of each corner, so tt was not run at -40 and 125 C, and the crossings (slow and cold, fast and hot at low supply) were not run.
- The supply current at ff is 81 uA against 64 uA at tt, and the source of the difference was not traced.
- Mismatch was not run. The comparator pair is 4/0.3 um.
- The comparator kickback on `threshold` is held by a 100 fF MIM, so the logic must wait two `clk` cycles after changing s3..s0.
- The deep n-well of `xmref` is not modelled.
