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
| `vco` | band 3 gives 4.000 GHz near vtune 0.83 V with the real loads, Kvco 374 / 367 MHz/V in band 3 at -40 / 125 C (`vco` bench), swing 0.355 V at tail code 4 with ideal loads (`vco_tb`) | 5.7 mW |
| `sspd` | pulse 1000.2 ps, detector gain 0.55 fC/ps at code 8, net charge -0.64 fC a cycle at zero input | 0.71 mW |
| `lpf` | R1 4.0 kOhm `res_high_po`, C1 120 pF and C2 2 pF MIM | 0 |
| `cml2cmos` | 30 ps edges into the ADC load, duty 50.6%, 8.8 fF tank load a side | 5.7 mW (ADC), 4.4 mW (divider) |
| `tspc2` | divides up to 8.0 GHz | 0.77 mW at 4 GHz |
| `div16` | 2.0 GHz in, 125.0 MHz out, works 1.6 to 2.5 GHz | 0.15 mW |
| `pfd` | reset pulse 232 ps, up/dn 267 ps at zero phase error | 0.03 mW |
| `helpcp` | dead zone 319 / 276 ps (up / dn), `fired` 180 ps beyond it, `slip` at 1.30 ns, 0.51 mA pump, 11 pA off | 0.19 mW |
| `ampdet` | trip error -1.0 / -0.8 / +1.9% at codes 0 / 7 / 15, 3.4 fF tank load | 0.07 mW |
| `refbuf` | 59 / 46 ps rise / fall, duty 51.3%, 1 ps skew, added jitter 0.31 ps rms (estimate from `.noise` of the first stage), edges within 0.5 ps of their final place 100 ns after the sine starts | 1.06 mW |
| `bias` | four outputs of 49.3 uA, 129 ns start from `en` | 0.44 mW |

## Loop

The `loop` bench starts every block on transistors from preset codes (band 3, tail 5, trim 8, threshold 7), with `help_en` low. The tank is started by a 1 mV imbalance, the smallest that starts it, and the reference sine starts at 2 ns. Two pump-off runs of 200 ns read the free-running frequency over their last 50 ns and set vtune for 4.000 GHz, and the second of them already samples at the lock phase. The closed run raises `ss_en` at 95.5 ns, places the first closed sample 10 ps after the lock phase, and runs 0.5 us. Every run uses the same 5 ps step, so the integration error of the step is the same in the preset and in the loop.

The loop is locked when the first error lies at least half the applied step from the final phase, the last 25 reference cycles stay within 2 ps of their mean, the means of their first and last five differ by less than 1 ps, and each holds 32 oscillator cycles. Power is read over the same 25 cycles and only from a locked run.

| figure | value |
|---|---|
| locked | 1 |
| start, from the final phase | 8.9 ps |
| final phase, from the tank's falling zero crossing | -4.6 ps |
| inside 2 ps of the final phase | from 0.08 us after `ss_en`, 53 cycles |
| spread and drift over the last 25 cycles | 0.70 ps, 0.21 ps |
| oscillator cycles in each of the last 25 reference cycles | 32 |
| vtune preset, at the first closed edge, in lock (time-weighted) | 0.8267, 0.8272, 0.8272 V |
| vtune ripple in lock, at the oscillator frequency | 16.4 mV peak to peak |
| power of the whole IP in lock | 19.0 mW |
| CPU for the bench, closed-run steps | 20.1 minutes alone, 25.3 in CI beside the other benches; 119,120 |

Every figure in this table is from the `loop` bench at tt on the schematic, and a `signoff sim` run and the CI run printed the same values. The path to this run is in the design failures (transistor loop at tt). The final phase sits 4.6 ps before the falling zero crossing, where the detector's own bench puts its zero-charge phase at -0.9 ps with an ideal tank and ideal clock edges.

## Bring-up stages

The loop was closed first on behavioural stand-ins (`bench/behavioural/`), which were then swapped for their transistor blocks one at a time. Each stage is the first version of the `loop` bench at tt (pump-off presets of 26 ns, a 30 ps step, a 0.85 us closed run and the first lock rule) with the listed blocks behavioural and every other block on transistors. The stages were not rerun with the present bench.

| stage | behavioural blocks | phase step | inside 2 ps | cycles held (40 needed) | mean vtune in lock, preset | locked |
|---|---|---|---|---|---|---|
| behavioural | oscillator, detector, dividers | -16 ps | from 0.44 us | 49 | 0.8350, 0.8350 V | 1 |
| detector | oscillator, dividers | 32 ps | from 0.30 us | 68 | 0.8350, 0.8343 V | 1 |
| oscillator | dividers | 32 ps | from 0.67 us | 21 | 0.8269, 0.8299 V | 0 |
| transistor | none | 33 ps | from 0.69 us | 19 | 0.8267, 0.8300 V | 0 |

Every stage held 32 oscillator cycles a reference cycle. The behavioural sampler samples about 40 ps after the reference edge, so its phase step reads smaller than the 30 ps aimed at. The strict lock test is lost at the oscillator swap, where the mean vtune in lock moves about 3 mV away from the pump-off preset. The transistor tank puts a 16 mV ripple at 4 GHz on vtune, which the means include. The first three rows are direct runs of `bench/loop.py --stage` at tt, and the last is the CI run of that version. The causes found later (start-up transients of the varactor bias, the detector's common mode and the reference buffer) are in the design failures.

## Not yet measured

The pending list in `signoff/pending` holds every row not met or not built: the model rows (lock time, bandwidth, peaking, jitter), the spur and static phase error of the extracted detector, the settling comparison at every corner, ten cycles on transistors, the logic and its flow, the layout, and the four planted faults. The detector's input offset is estimated at about 140 mV at 3 sigma from the kit's mismatch figures against a budget of 35 mV; it has not been simulated.
