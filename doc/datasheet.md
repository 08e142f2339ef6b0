# Rastank datasheet

Rastank is a 4.000 GHz sub-sampling PLL on SKY130 at 1.8 V. The reference is 125 MHz and the ratio is 32. All figures in this sheet come from schematic simulation in ngspice 45 (kit devices with junction areas, estimated wire loads). No block is drawn yet, so there is no extracted figure and no area.

## Ports of the analog top

| port | direction | meaning |
|---|---|---|
| `refin` | in | 125 MHz reference, 0.8 V peak to peak, AC-coupled inside |
| `clkp`, `clkn` | out | 4.000 GHz CMOS clock to the ADC sampler |
| `fdiv` | out | 62.5 MHz divided oscillator, for the frequency counter |
| `lclk` | out | 62.5 MHz logic clock (reference divided by two) |
| `fired`, `slip` | out | helper flags, pulses |
| `amp_hi` | out | swing above the selected threshold, clocked on `lclk` |
| `en`, `ss_en`, `help_en`, `preset` | in | bias enable, sub-sampling pump enable, helper pump enable, vtune preset to 0.9 V |
| `b0`-`b2` | in | band; a set bit adds capacitance, so a higher code is a lower band |
| `a0`-`a2` | in | oscillator tail trim |
| `t0`-`t3` | in | pump gain trim, 8% steps from 0.54 to 1.71 times code 8 |
| `s0`-`s3` | in | swing threshold, 0.28 to 0.46 V peak |
| `vdd`, `vss` | | 1.8 V supply, ground |

The detector takes the 2 GHz output of the first divider (`clk2g`) and makes its pump pulse exactly two periods of it, 1 ns in lock at every corner.

## Blocks at tt

Each figure comes from the block's own testbench in `bench/` at tt, 1.8 V and 27 C, with the block loaded by its next stage.

| block | key figures | supply |
|---|---|---|
| `vco` | band 3 gives 4.000 GHz near vtune 0.835 V with the real loads, Kvco 356 to 370 MHz/V in band 3, swing 0.36 V at tail code 5 | 5.3 mW |
| `sspd` | pulse 1000.2 ps, detector gain 0.54 fC/ps at code 8, net charge -0.63 fC a cycle at zero input | 0.56 mW |
| `lpf` | R1 4.0 kOhm `res_high_po`, C1 120 pF and C2 2 pF MIM | 0 |
| `cml2cmos` | 30 ps edges into the ADC load, duty 50.6%, 8.8 fF tank load a side | 5.7 mW (ADC), 4.4 mW (divider) |
| `tspc2` | divides up to 8.0 GHz | 0.77 mW at 4 GHz |
| `div16` | 2.0 GHz in, 125.0 MHz out, works 1.6 to 2.5 GHz | 0.15 mW |
| `pfd` | reset pulse 232 ps, up/dn 267 ps at zero phase error | 0.03 mW |
| `helpcp` | dead zone 319 / 276 ps (up / dn), `fired` 180 ps beyond it, `slip` at 1.30 ns, 0.51 mA pump, 11 pA off | 0.19 mW |
| `ampdet` | trip error -1.0 / -0.8 / +1.9% at codes 0 / 7 / 15, 3.4 fF tank load | 0.07 mW |
| `refbuf` | 59 / 46 ps rise / fall, duty 51.3%, 1.5 ps skew, added jitter 0.29 ps rms (estimate from `.noise` of the first stage) | 0.97 mW |
| `bias` | four outputs of 49.3 uA, 129 ns start from `en` | 0.44 mW |

## Loop

RESULTS_LOOP

## Bring-up stages

The loop was closed first on behavioural stand-ins (`bench/behavioural/`), which were then swapped for their transistor blocks one at a time. Each stage is the `loop` bench at tt with the listed blocks behavioural and every other block on transistors.

STAGES_TABLE

## Not yet measured

The pending list in `signoff/pending` holds every row not met or not built: the model rows (lock time, bandwidth, peaking, jitter), the spur and static phase error of the extracted detector, the settling comparison at every corner, ten cycles on transistors, the logic and its flow, the layout, and the four planted faults. The detector's input offset is estimated at about 140 mV at 3 sigma from the kit's mismatch figures against a budget of 35 mV; it has not been simulated.
