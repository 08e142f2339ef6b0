# Helper pump (helpcp) and swing detector (ampdet) notes

## helpcp design

The pump works on the net pulse of the PFD, that is up without dn (`netup`) or dn without up (`netdn`). Their OR (`net`) drives one delay line of nine stages. Each stage discharges its node with a copy of `ibias` into a small MIM and recharges it at full strength, so only the leading edge of a net pulse is delayed and the line clears within the PFD reset pulse. Three taps of the same line set the three thresholds, so they move together over corners:

- tap 1 gates the pump (`netup` or `netdn` AND tap 1 AND `pump_en`)
- tap 3 gates `fired` (`net` AND tap 3)
- tap 9 gates `slip` (`net` AND tap 9).

A net pulse shorter than a threshold never reaches the output, and a longer one acts only for its part beyond the threshold. The first stage runs at 83 uA and the others at 75 uA. The first stage sets the dead zone, and its current was raised from 75 uA to bring the up dead zone at ss inside 400 ps. Stages 2 and 3 set the `fired` margin, and their capacitors were cut so that `fired` stays below 600 ps at ss, where the helper-lock count assumes it. Stages 4 to 9 set `slip`, and their capacitors were trimmed to centre it between ss at -40 C and ff at 125 C.

The pump is drain switched at about 1 mA. A PMOS mirror at 18.5 times the 50 uA unit sources into vtune on up, and an NMOS mirror at 21 times the unit sinks on dn. The current was doubled from 0.5 mA when the loop filter was rescaled (R1 1775 Ohm, C1 269.7 pF), to hold the helper crossover near 3 MHz. `pump_en` is `help_en` and not `preset`, so preset keeps the pump off. The flags are not gated, so they also work with the pump disabled.

Vtune is the midpoint of the preset divider, two `res_high_po` legs of about 600 Ohm with a PMOS switch pair at vdd and an NMOS switch pair at vss. The divider draws current only while preset is high.

### Leakage into vtune

In lock `help_en` and `preset` are low, and every junction and channel on vtune leaks into the loop filter. The first cut leaked 0.84 to 1.60 nA at 125 C, mostly from the junctions of its large switches, with the channels of switches held at zero gate drive adding to it. We now keep every device on vtune reverse biased and small:

- While the pump is disabled both mirrors are switched off at their sources (`mpe`, `mne`), and each pump switch's inner node is pulled to the far rail (`pdrain` to vss, `ndrain` to vdd). The up switch then has its gate at vdd and its source at vtune, so it sees at least 0.4 V of reverse gate drive, and the dn switch sees at least 0.5 V.
- Each end switch of the preset divider is split into two devices in series. While preset is low the middle node (`pmid`, `nmid`) is pulled to the far rail, so the outer device is reverse biased in the same way. The junctions of `ptop` and `nbot` still reach vtune through the divider legs.
- The switches on vtune have their drains on inner strips (nf 2 to 10), so most of each drain edge is gate edge, which leaks far less than a field edge.
- The n+ drains sink about 30 pA more than the p+ drains source (tt, 125 C), so a small p+ diffusion (`mbal`, both terminals on vtune, gate at vdd) in the n-well balances them.

The replica pfet `mb3` sits in series with the diode `mb2`, so the source switch's drop is seen by both sides of the up mirror.

## helpcp results

Every figure below is from the schematic with estimated wiring. The rows come from `signoff sim signoff/rastank.toml BENCH --corner C` with the benches `helpcp` (`bench/helpcp_zone.sp`) and `helpcp_leak` (`bench/helpcp_leak.sp`). Thresholds are bisected to a 5 ps window and given at its centre.

| figure | tt | ss | ff |
|---|---|---|---|
| dead zone up / dn, first net width moving 10 fC (ps) | 307.5 / 272.5 | 387.5 / 342.5 | 242.5 / 217.5 |
| `fired` up / dn (ps) | 457.5 / 452.5 | 562.5 / 552.5 | 377.5 / 377.5 |
| `fired` margin beyond the dead zone, smaller of up and dn (ps) | 150 | 175 | 135 |
| `slip`, up (ps) | 1257.5 | 1522.5 | 1037.5 |
| leakage into vtune at 125 C, worst of vtune 0.5 to 1.3 V (pA) | 7.6 | 6.8 | 17.0 |

The leakage is a sink at every corner and level except vtune 0.5 V at ff (+0.8 pA). It is largest at vtune 1.3 V.

Bench `bench/helpcp_tb.sp` at tt and 27 C, run directly with ngspice and the `.spiceinit` that `signoff sim` writes. Both PFD pulses start together, the shorter ends after 200 ps and the other ends later by the net width. Vtune is held at 0.9 V except where noted.

| net width (ps) | 0 | 200 | 300 | 400 | 500 | 1000 | 1500 |
|---|---|---|---|---|---|---|---|
| charge on up (fC) | 0.0 | 0.0 | 0.0 | 242 | 349 | 862 | 1368 |
| charge on dn (fC) | 0.0 | 0.0 | -145 | -253 | -353 | -848 | -1343 |

| figure | up | dn |
|---|---|---|
| pump current at vtune 0.5 / 0.9 / 1.3 V (uA) | 1022 / 1011 / 936 | 942 / 989 / 997 |
| `fired` with help_en low (ps) | 456 | |
| `slip` with help_en low (ps) | | 1255 |

| figure | value |
|---|---|
| preset level (V) | 0.902 |
| preset settling to 10 mV, 120 pF from 0 V (ns) | 213 |
| preset settling to 10 mV, vtune on the loop filter from 0 V (ns) | 1543 |
| supply current, pump enabled, zero net pulses at 125 MHz (uA) | 53 (95 uW) |
| supply current during preset (uA) | 1172 |

The pump current is taken from the charge difference between the 1000 and 1500 ps cases, so the turn-on charge drops out. The supply current excludes the 50 uA taken through `ibias`, which is counted in the bias block.

The preset level was also found by bisection on the DC current into a held vtune (op analysis, kit corner only, no resistor corner): 0.904 V at tt and 27 C, 0.901 V at ss and 125 C, 0.914 V at ff and -40 C, 0.839 V at ss and -40 C, 0.972 V at ff and 125 C.

### Helper loop

The helper loop was worked as a linear continuous-time loop: PFD and pump gain Icp/2pi, the filter impedance with C2 and the varactor load together, Kvco 365 MHz/V (tt) and a divide ratio of 32. A delay of half a reference period (4 ns) is added for the margin in brackets. This is a hand calculation, not the sampled model.

| filter | pump | varactor load (pF) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|
| R1 4186 Ohm, C1 119.9 pF, C2 2.0 pF | 0.5 mA | 3.0 | 3.37 | 61.6 (56.7) |
| R1 1775 Ohm, C1 269.7 pF, C2 0.486 pF | 0.5 mA | 3.0 | 1.62 | 74.8 (72.5) |
| R1 1775 Ohm, C1 269.7 pF, C2 0.486 pF | 1.0 mA | 3.0 | 3.18 | 77.1 (72.5) |
| same | 1.0 mA | 2.19 / 4.03 | 3.19 / 3.15 | 78.7 / 75.1 |

C2 here includes 80 fF of wiring and diffusion. The first filter's R1 is taken from its geometry at the sheet and end resistance that give the rescaled R1 its 1775 Ohm. The resistor corners alone move the crossover to 3.77 MHz (R1 2110 Ohm, ss) and 2.68 MHz (R1 1491 Ohm, ff) with the margin between 74 and 79 degrees. Kvco at ss and ff was not used.

## helpcp caveats

- The drain switches add a turn-on charge, because the mirror drain sits at a rail while the switch is off. Charge therefore steps from zero to 100 to 150 fC at the dead-zone edge and then grows at 1 mA. The loop model should use the tabulated charge, not I times (width minus dead zone).
- The up and dn dead zones differ by 25 to 45 ps. The NMOS switch conducts earlier in its gate swing than the PMOS switch.
- After `help_en` rises the dn current starts low, because the sink mirror's source node steps down and kicks `ngate`, which recovers through the 20 kOhm isolation resistor. With 1000 ps net pulses the dn charge was 513 fC in the first reference cycle and 740 fC in the eighth, still rising, while the up charge reached 816 fC by the fourth cycle (tt, transient of eight cycles run directly with ngspice).
- The leakage balance rests on the kit's junction model, in which a p+ gate edge leaks far less than an n+ drain area. On silicon the two sides will not track exactly. Without `mbal` the worst case at tt and 125 C was 35 pA.
- Preset into the rescaled filter is limited by R1 C1 (0.48 us). Vtune is within 10 mV after 1.54 us, and C1 had not reached 10 mV of its final value at the end of the 2.5 us run. The preset source resistance went up from about 300 to about 400 Ohm with the split switches (estimated from the supply current during preset).
- Every bench uses an ideal 50 uA `ibias`. The bias block's own tolerance will move all three thresholds together.
- Over the temperature crossings the thresholds spread further than at the three sign-off corners. The `helpcp` bench gave the figures below (`signoff sim signoff/rastank.toml helpcp --corner C --at temp=T --at vdd=V`). At ss and -40 C `slip` misses its 1.7 ns limit by 17.5 ps and `fired` is 12.5 ps beyond the 600 ps that the helper-lock count assumes. At ff, 125 C and 1.89 V, which is not one of the specification's crossings, `slip` falls 27.5 ps short of 1.0 ns. The spread of `slip` from ss and -40 C to ff and 125 C at 1.89 V is 1.77 to 1, wider than the 1.7 to 1 of its window, so no trim of stages 4 to 9 alone can hold both.

| case | dead zone up / dn (ps) | `fired` margin (ps) | `fired` up (ps) | `slip` (ps) |
|---|---|---|---|---|
| ss, -40 C, 1.71 V | 397.5 / 362.5 | 215 | 612.5 | 1717.5 |
| ff, 125 C, 1.71 V | 282.5 / 247.5 | 110 | 392.5 | 1027.5 |
| ff, 125 C, 1.89 V | 247.5 / 217.5 | 115 | 362.5 | 972.5 |

## ampdet design

Each tank side is coupled through an 18 fF MIM onto the gate of a low-Vt NMOS follower, and both gates are biased from the ladder node `bias_detector` through 50 kOhm `res_high_po`. The two followers share the node `peak`, with a 100 fF hold MIM and a sink of about 3.5 uA, so `peak` follows the higher crest of the two sides. The replica is the same pair of followers, sink and hold capacitor with no input. Its gates sit on the selected ladder tap (`threshold`), so its source gives the level that `peak` must exceed. The follower Vgs, its body effect and the sink current appear on both sides and cancel.

The ladder spans the Vgs of a diode-connected NMOS (`xmref`) instead of vdd, so the tap steps do not follow the supply, and the follower sink resistor hangs from the top tap to take back the rest of the supply dependence. A binary tree of 30 PMOS pass gates selects the tap from s3..s0. A StrongARM latch with low-Vt input and latch nfets compares `peak` with `replica` on the rising edge of `clk`. Two inverters buffer its outputs into a NOR latch, which holds `amp_hi` until the next rising edge, so the comparator's load does not depend on the held result.

The ladder, the supply compensation, the figures over corners, supply and temperature, and the caveats are kept in the swing detector notes (ampdet: swing detector).

## Kit note

`res_high_po` simulates at about 352 Ohm per square at tt (w 0.35 to 1.41 um), with an end resistance close to 1.1 um of body length at w 0.69. It is not the 2 kOhm per square sometimes assumed for it. The loop filter's R1 agrees with 352 Ohm per square.
