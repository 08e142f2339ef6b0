# Helper pump (helpcp) and swing detector (ampdet) notes

## helpcp design

The pump works on the net pulse of the PFD, that is up without dn (`netup`) or dn without up (`netdn`). Their OR (`net`) drives one delay line of nine stages. Each stage discharges its node with a 75 uA copy of `ibias` into a small MIM and recharges it at full strength, so only the leading edge of a net pulse is delayed and the line clears within the PFD reset pulse. Three taps of the same line set the three thresholds, so they move together over corners:

- tap 1 gates the pump (`netup` or `netdn` AND tap 1 AND `pump_en`)
- tap 3 gates `fired` (`net` AND tap 3)
- tap 9 gates `slip` (`net` AND tap 9).

A net pulse shorter than a threshold never reaches the output, and a longer one acts only for its part beyond the threshold.

The pump is drain switched. A PMOS mirror at 10 times the 50 uA unit sources into vtune on up, and an NMOS mirror at 8 times the unit sinks on dn. The PMOS switch uses L 0.3 and the NMOS switch L 0.18, because at minimum length the off leakage into vtune was 2.4 nA at 27 C. `pump_en` is `help_en` and not `preset`, so preset keeps the pump off. The flags are not gated, so they also work with the pump disabled.

The preset divider is two 5.73 um `res_high_po` legs of about 600 Ohm with a PMOS switch at vdd and an NMOS switch at vss. Vtune is the divider midpoint. The divider draws current only while preset is high.

## helpcp results

Bench `bench/helpcp_tb.sp` at tt, schematic with estimated wiring, run as `mkdir -p /tmp/run_helpcp && cd /tmp/run_helpcp && ngspice -b /work/main/bench/helpcp_tb.sp > log.txt`. Both PFD pulses start together, the shorter ends after 200 ps and the other ends later by the net width. Vtune is held at 0.9 V except where noted.

| net width (ps) | 0 | 200 | 300 | 400 | 500 | 1000 | 1500 |
|---|---|---|---|---|---|---|---|
| charge on up (fC) | 0.0 | 0.0 | 0.0 | 104 | 160 | 424 | 679 |
| charge on dn (fC) | 0.0 | 0.0 | -68 | -127 | -181 | -446 | -710 |

| figure | up | dn |
|---|---|---|
| dead zone, first net width moving 10 fC (ps) | 319 | 276 |
| `fired` threshold (ps) | 499 | 495 |
| `fired` margin above the dead zone (ps) | 180 | 219 |
| `slip` threshold (ps) | 1302 | 1298 |
| pump current at vtune 0.5 / 0.9 / 1.3 V (uA) | 513 / 511 / 492 | 500 / 529 / 532 |

| figure | value |
|---|---|
| `fired` threshold with help_en low, up (ps) | 497 |
| `slip` threshold with help_en low, dn (ps) | 1298 |
| leakage into vtune with help_en low, worst of 0.5, 0.9, 1.3 V (pA) | 11 |
| preset level (V) | 0.896 |
| preset settling to 10 mV, 120 pF from 0 V (ns) | 165 |
| preset settling to 10 mV, vtune on the loop filter from 0 V (ns) | 934 |
| preset settling to 10 mV, C1 of the loop filter from 0 V (ns) | 2296 |
| supply current, pump enabled, zero net pulses at 125 MHz (uA) | 53 (96 uW) |
| supply current during preset (uA) | 1517 |

The pump current is taken from the charge difference between the 1000 and 1500 ps cases, so the turn-on charge drops out. The supply current excludes the 50 uA taken through `ibias`, which is counted in the bias block. With it the pump is at 186 uW.

## helpcp caveats

- The drain switches add a turn-on charge of 50 to 80 fC, because the mirror drain sits at a rail while the switch is off. Charge therefore steps from zero to about 60 fC at the dead-zone edge and then grows at 0.5 mA. The loop model should use the tabulated charge, not I times (width minus dead zone).
- The up and dn dead zones differ by 43 ps at tt. The NMOS switch conducts earlier in its gate swing than the PMOS switch, and an extra inverter in the dn path did not remove the difference.
- Preset into the real filter is limited by R1 C1 (0.48 us). Vtune itself is within 10 mV after 0.93 us, and the time constant puts it about 25 mV off at 0.5 us. The bare 120 pF case settles in 165 ns. The band search in the first window will see this residue.
- Dead zone and thresholds were not run at other corners. Their tracking rests on the shared delay line and on the `ibias` tolerance of the bias block.

## ampdet design

Each tank side is coupled through an 18 fF MIM onto the gate of an NMOS follower. Both gates are biased from the ladder node `bias_detector` through 50 kOhm `res_high_po`. The two followers share the node `peak`, with a 100 fF hold MIM and a sink of about 3.5 uA, so `peak` follows the higher crest of the two sides. The replica is the same pair of followers, sink and hold capacitor with no input. Its gates sit on the selected ladder tap (`threshold`), so its source gives the level that `peak` must exceed. The follower Vgs, its body effect and the sink current appear on both sides and cancel.

The ladder is one string of `res_high_po` (w 0.69) from vdd to vss at about 9 uA. `bias_detector` is at 1.38 V, tap 0 is 0.149 V above it and taps 0 to 15 are 9.1 mV apart. The tap steps and the base step were set from the tt bench so that tap N trips at 0.28 + 0.012 N V peak. A binary tree of 30 PMOS pass gates selects the tap from s3..s0.

A StrongARM latch on `clk` compares `peak` with `replica`, and a NAND latch holds the result for the whole cycle. `amp_hi` is 1 when `peak` is above `replica`, so when the swing exceeds the selected threshold. The decision is taken on the rising edge of `clk` and held until the next one.

## ampdet results

Bench `bench/ampdet_tb.sp` at tt, schematic with estimated wiring, run as `mkdir -p /tmp/run_ampdet && cd /tmp/run_ampdet && ngspice -b /work/main/bench/ampdet_tb.sp > log.txt`. The tank is two complementary 4 GHz SIN sources about vdd through 50 Ohm, and the trip amplitude is found by bisection over the single-ended peak, reading the decision taken at 24 ns.

| code | ideal trip (V) | measured trip (V) | error (%) |
|---|---|---|---|
| 0 | 0.280 | 0.2771 | -1.04 |
| 7 | 0.364 | 0.3612 | -0.78 |
| 15 | 0.460 | 0.4688 | +1.92 |

| figure | value |
|---|---|
| tank load per side at 4 GHz, small signal (fF) | 3.4 |
| supply current, code 7 at 0.37 V (uA) | 38.7 (70 uW) |

## ampdet caveats

- The threshold is a ratio of vdd, while the tank swing is set by the tail current. Over the 5% supply tolerance the threshold moves by 5%, which alone exceeds the 4% budget at the supply ends. A reference that does not follow vdd, or a swing that does, is needed before the corners can close.
- The detector gain (peak over tank amplitude, about 0.67) depends on the coupling ratio and on the follower's conduction near the crest. The replica cancels the offset but not the gain, so the threshold error over corners still has to be run. Only tt was run.
- The clock and tank in the bench are commensurate, so every decision sees the same phase of the 8 GHz ripple on `peak` (a few mV). Before lock the phase drifts, which spreads the trip by about the same amount.
- Comparator kickback through the replica followers moved the `threshold` node by up to 5.7 mV and bent the trip curve by 2%. A 100 fF MIM on `threshold` cuts the kick below 0.5 mV. It also slows the tap change to a time constant of a few nanoseconds, so the logic should wait at least two `clk` cycles after changing s3..s0.
- The trip points sit 3 mV below the ladder prediction at codes 0 and 7 and 9 mV above it at code 15. The ladder was set from the averaged `peak` and `replica` levels, and the residue comes from the comparator sampling. It stays within 2% at tt and was not trimmed further.
- Mismatch was not run. The comparator input pair is 4/0.3 um.

## Kit note

`res_high_po` simulates at about 352 Ohm per square at tt (w 0.35 to 1.41 um), with an end resistance close to 1.1 um of body length at w 0.69. It is not the 2 kOhm per square sometimes assumed for it. The loop filter's R1 agrees with 352 Ohm per square.
