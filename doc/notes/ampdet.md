# ampdet: swing detector

## Design

Each tank side is coupled through an 18 fF MIM onto the gate of a low-Vt NMOS follower, and both gates are biased from the ladder node `bias_detector` through 50 kOhm `res_high_po`. The two followers share the hold node `peak`, so `peak` follows the higher crest of the two sides. A replica of the follower pair, sink and hold capacitor has its gates on the selected ladder tap (`threshold`). The follower Vgs, its body effect and the sink current appear on both sides and cancel, so the trip amplitude is set by the voltage between the selected tap and `bias_detector`, divided by the detector gain (about 0.67). A StrongARM latch on `clk`, with low-Vt input and latch nfets, compares `peak` with `replica`. Its outputs `latch_n` and `latch_p` each drive one inverter, and the inverters set and reset a NOR latch that holds the result until the next rising edge. `amp_hi` is high when the swing is above the selected threshold.

The inverters are there to give the comparator a load that does not depend on the held result. The first cut drove a NAND latch straight from `latch_n` and `latch_p`, and the input load of a NAND gate changes with the state it holds (the series node and the Miller charge of a gate whose output is about to switch). The comparator then favoured its previous decision. At ff and -40 C the trip of code 15 with the latch started low lay 2.6% (1.8 V) and 3.7% (1.89 V) above the trip with it started high, and the bench's operating point left the latch in a state that changed with the supply (mid-rail at 1.71 and 1.8 V, low at 1.89 V). This was the rise of codes 7 and 15 at 1.89 V at ff.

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

All figures are from the schematic with estimated wiring, run one at a time with `signoff sim signoff/rastank.toml ampdet --corner C -j 1` (ss at 125 C with high resistor and capacitor, ff at -40 C with low). Each corner takes 270 to 290 s of CPU.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| trip at code 0 / 7 / 15, corner supply (V) | 0.2767 / 0.3614 / 0.4553 | 0.2846 / 0.3660 / 0.4560 | 0.2715 / 0.3603 / 0.4596 | 0.280 / 0.364 / 0.460 |
| worst threshold error, corner supply (%) | 1.17 | 1.64 | 3.05 | at most 4 |
| threshold span, code 15 less code 0 (V) | 0.1786 | 0.1715 | 0.1882 | 0.18 |
| supply shift of code 0 / 7 / 15 (%) | 1.42 / 1.42 / 1.58 | 1.68 / 1.69 / 1.87 | 0.81 / 1.27 / 1.58 | |
| `threshold_supply_pct` (%) | 1.58 | 1.87 | 1.58 | at most 4 |
| tank load per side at 4 GHz, small signal (fF) | 3.32 | 3.49 | 3.14 | |
| supply current, code 7 at 0.37 V (uA) | 65.2 (117 uW) | 52.4 (90 uW at 1.71 V) | 82.4 (156 uW at 1.89 V) | |

| trips at 1.71 / 1.8 / 1.89 V (V) | code 0 | code 7 | code 15 |
|---|---|---|---|
| tt | 0.2741 / 0.2767 / 0.2780 | 0.3586 / 0.3614 / 0.3637 | 0.4525 / 0.4553 / 0.4596 |
| ss | 0.2846 / 0.2872 / 0.2894 | 0.3660 / 0.3694 / 0.3722 | 0.4560 / 0.4604 / 0.4647 |
| ff | 0.2693 / 0.2702 / 0.2715 | 0.3558 / 0.3575 / 0.3603 | 0.4525 / 0.4560 / 0.4596 |

Every trip rises with the supply, by 0.3 to 1.0% for each 90 mV. The first cut, with the NAND latch driven straight from the comparator and standard-Vt devices, gave 3.34 / 3.10 / 4.04% supply shift and 2.89 / 2.42 / 4.77% error at tt / ss / ff on the same bench, and its trips at 1.8 V sat 2.5 to 3% above both ends at ss. The input network is unchanged apart from the follower width, and the tank load is 1.4% below the first cut's 3.36 / 3.55 / 3.19 fF.

### Temperature ends

The same bench was run once at each end of the temperature range at tt, and at ss and -40 C (the slow and cold crossing, 1.71 V), with `signoff sim signoff/rastank.toml ampdet --corner C --at temp=T -j 1`. These runs are not part of CI.

| case | trip at code 0 / 7 / 15, corner supply (V) | worst threshold error (%) | `threshold_supply_pct` (%) |
|---|---|---|---|
| tt, -40 C, 1.8 V | 0.2649 / 0.3501 / 0.4445 | **5.39** | 0.99 |
| tt, 125 C, 1.8 V | 0.2929 / 0.3768 / 0.4704 | **4.61** | 2.14 |
| ss, -40 C, 1.71 V | 0.2601 / 0.3432 / 0.4366 | **7.11** | 0.99 |

With a standard-Vt comparator, code 0 at tt, -40 C and 1.71 V never tripped inside its bracket. The comparator inputs sat at 0.61 V there, the input pair stayed in weak inversion, and the latch did not regenerate within the 8 ns of `clk` high (`x2` stopped near 0.99 V, where body effect still held the latch nfet off), so the output latch kept its old state. With the input pair and latch nfets made `nfet_01v8_lvt`, tt at -40 C passed, but ss at -40 C and 1.71 V failed the same way, with the inputs at 0.58 V and `latch_p` reaching only 0.97 V. The four followers are now `nfet_01v8_lvt` as well, which lifts the comparator inputs to 0.65 V there, and they went from 2 to 1.9 um so that the tank load does not rise.

The supply shift stays within 2.2% at every temperature, but the trips move with temperature. At tt code 0 rises from 0.2649 V at -40 C to 0.2929 V at 125 C and code 15 from 0.4445 to 0.4704 V, so the spread over temperature (10% of the code 0 threshold) is wider than the whole error window, and no re-centring of the ladder can hold both ends. The threshold error therefore misses its 4% at both temperature ends at tt and at ss and -40 C. We take the cause to be the follower's crest shortfall: the follower conducts only near the crest, so `peak` settles a few thermal voltages short of where the replica's DC Vgs puts it, and that shortfall grows with absolute temperature while the ladder, referred to the Vgs of `xmref` near its zero-temperature-coefficient current, does not follow it. This was not probed on its own. The next candidate is a threshold term proportional to absolute temperature, for example a replica sink a few times stronger than the detector's sink (its extra Vgs is n kT/q times the log of the ratio), with the base resistor `xrlb` re-centred. It was not tried.

## Caveats

- The bench's tank and clock are commensurate, so every decision sees the same phase of the 8 GHz ripple on `peak`. Before lock the phase drifts, and the spread of trip that this gives was not run. The supply shift stays a spread over three supplies, because the trip need not be monotonic in vdd.
- The output latch powers up in an unknown state, so `amp_hi` is valid only after the first rising edge of `clk`.
- CI runs three codes, three supplies and each corner's own temperature. The temperature ends at tt and the slow and cold crossing were run once, outside CI, and miss the threshold error (above). The fast and hot crossing at low supply was not run.
- The supply current at ff is 82 uA against 65 uA at tt, and the source of the difference was not traced.
- Mismatch was not run. The comparator pair is 4/0.3 um `nfet_01v8_lvt`.
- The comparator kickback on `threshold` is held by a 100 fF MIM, so the logic must wait two `clk` cycles after changing s3..s0.
- The deep n-well of `xmref` is not modelled.
