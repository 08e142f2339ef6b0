# sspd: sub-sampling detector and pump

## Design

Each tank side is coupled through a 60 fF MIM onto a node that a 5 kOhm `res_high_po` holds at vcm. vcm is 0.95 V from a `res_high_po` divider of about 10 kOhm with 1 pF of MIM. The samplers pull vcm tens of mV low when the tank and the reference start, and a 90 kOhm divider took about 0.3 us to recover while the tank frequency moved with it, so the divider is kept this low. An `nfet_01v8_lvt` switch (6/0.15) copies that node onto a 100 fF MIM hold cap. One inverter drives the switch from refclk, so the switch tracks while refclk is low and holds from the rising edge. Because the 5 kOhm resistor resets the coupled node within the 4 ns track phase, no memory of the previous sample is left. The capacitive divider passes 0.245 of the tank swing to the hold nodes. A dummy sampler of the same devices runs on refclkb, and its hold nodes are left unused.

The pulser ANDs refclk with ss_en and shifts the result through four TSPC flip-flops clocked by clk2g through two inverters. The pump pulse is the NOR of qb2 and q4. It rises on the second clk2g edge after the refclk edge and falls on the fourth, so its width is two clk2g periods. The last flip-flop takes qb3 as its data, so q4 is taken straight from its output stage and both pulse edges pass through the same number of gates. Because ss_en gates the data input, a disabled block never makes a pulse, and a change of ss_en cannot shorten a pulse.

The transconductor is an NMOS pair (11/1) whose tail (3.67 times mb1) is mirrored from a constant-gm cell. In that cell mb2 is four times mb1 and has four `res_high_po` segments in its source, each of exactly the geometry of R1 in the loop filter (w = 1.41, l = 6.5, 7.1 kOhm in all). Heads included, the bias resistor is then four times R1 at every resistor corner and temperature. The pair runs at the same current density as mb1, so its gm follows 1/R1. The drain currents pass a PMOS mirror (l = 0.25), then an NMOS mirror (l = 0.25, base ratio 1.43). The holdn side sinks from the output and the holdp side sources into it through a third PMOS mirror, so a positive sample sources current into vtune.

Both output devices are cascoded, because their drains follow vtune from 0.5 to 1.3 V while the diodes they copy do not:
- The NMOS mirror outputs on both sides carry the same cascode (8/0.5) from one bias, vcn, so they sit at the same drain voltage (about 0.2 to 0.3 V at code 8 over corners).
- The PMOS source mirror is a wide-swing cascode. Its gate is taken from the top of the input stack, so the input and output devices sit at the same drain voltage (about 0.2 V below vdd). vcp comes from a weak diode on a quarter of mb1's current.

At vtune 1.3 V and 1.71 V this leaves about 0.2 V across the PMOS cascode, which is the tightest headroom in the block.

Transmission gates connect the output to vtune during the pulse and to a dump node otherwise. A two-stage amplifier in unity gain holds dump at vtune. Its first stage is an lvt NMOS pair on 8 uA, so it works down to vtune 0.5 V, and its second stage is an lvt PMOS common source against a 64 uA sink, more than the pump can steer into dump. Dump carries 2 pF of MIM, which takes up the 4 GHz pump current while the sampler tracks. The Miller capacitor (1 pF) has a 1.1 kOhm `res_high_po` in series to cancel the right-half-plane zero. The follower settles in about six reference cycles from power-up, so the testbench measures the ninth.

With ss_en low the pump tail is switched off (`mtail_en`), so no current is steered into dump while the detector is idle, and dump stays within about 1 mV of vtune. The off switches then have almost no voltage across them, and only the junctions of the two on-switch sources leak into vtune.

The gain trim multiplies three factors that scale both halves equally:
- t0 and t1 add output devices to the first mirror (8% and 16.6%).
- t2 switches off part of the first mirror's diode (a gain of 1.36).
- t3 adds output devices to the second mirror (a gain of 1.96 by geometry).

| port | direction | function |
|---|---|---|
| vcop, vcon | in | tank, DC at vdd, AC-coupled inside |
| refclk, refclkb | in | sample on the refclk rising edge, dummy on refclkb |
| clk2g | in | pulse timing, 2 GHz |
| ss_en | in | pump and pulser enable, active high |
| t0 to t3 | in | gain trim, t0 is the least significant bit |
| vtune | in/out | pump output, filter node |
| vdd, vss | supply | 1.8 V, ground |

## Loop filter

R1 is a `res_high_po` of w = 1.41 and l = 6.5, C1 is eighteen MIM plates of 86.4 um (about 15 pF each) and C2 is one MIM of 14.1 um. The varactor wells of the oscillator sit on vtune, and through their coupling caps they load it with more than C2 itself, so the high pole is set mostly by that load. The pump gain was raised by 4000/1775 together with the cut in R1, to hold the crossover.

| figure | tt | ss | ff |
|---|---|---|---|
| R1 (Ohm) | 1775 | 2110 | 1491 |
| C1 (pF) | 269.7 | 301.3 | 239.5 |
| C2 (pF) | 0.406 | 0.459 | 0.357 |
| varactor load at 20 MHz, vtune 0.5 / 0.9 / 1.3 V (pF) | 3.02 / 2.37 / 1.81 | 2.50 / 1.97 / 1.52 | 3.40 / 2.80 / 2.23 |
| varactor load at 3 MHz, vtune 0.5 / 1.3 V (pF) | 4.03 / 2.19 | 3.11 / 1.72 | 4.97 / 3.11 |
| high pole at vtune 0.5 V (MHz) | 25.9 | 25.1 | 28.2 |

R1, C1 and C2 come from an operating point and a 1 MHz AC run of the kit devices at each corner (ss at 125 C with high resistor and capacitor, ff at -40 C with low). The varactor load comes from a small-signal AC run of the `vco` subcircuit alone at its DC point (band code 2, tail code 5), with 1 V of AC on vtune, so it is the load of a tank at rest. The pole is 1/(2 pi R1 Cs), where Cs is C1 in series with C2, the varactor load at 20 MHz and 80 fF of estimated wiring and diffusion. The worst crossing we found, R1 at the ss corner with the varactor load at ff and high MIM, gives 19.1 MHz, above 6 times the 3.1 MHz crossover. The zero is at 0.332 MHz.

## Results

The testbench (`bench/sspd_tb.sp`) drives the tank with 0.36 V peak at 4.000 GHz through 50 Ohm. refclk, refclkb and clk2g are PULSE sources with 40 ps edges through 100 Ohm, and the controls are driven through 1 kOhm. vtune is held by a source, and the charge of the ninth reference cycle is the integral of its current. A positive offset means the falling zero crossing of v(vcop)-v(vcon) arrives later than the 50% point of the refclk edge. Trim code 8 and vtune 0.9 V are used unless another is given. The net charge runs hold the tank at rest (amplitude 0), so both hold nodes sit at vcm and only the pump's own net charge is left. This is how the first transistor loop's review measured it (+1.43 fC at 0.5 V, -3.10 fC at 1.3 V on the first cut). The leakage testbench (`bench/sspd_leak.sp`) holds the clocks in the track phase with ss_en low and sweeps vtune in a DC analysis at 125 C.

All figures are from the schematic, run with `signoff sim signoff/rastank.toml BENCH --corner C`.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| pulse width (ps) | 1000.1 | 1005.6 | 998.1 | 980 to 1020 |
| net charge at vtune 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V (fC) | -0.52 / -0.44 / -0.22 / -0.30 / -0.51 | -0.42 / -0.30 / -0.14 / -0.34 / -0.59 | -0.57 / -0.48 / -0.39 / -0.28 / -0.52 | |
| worst net charge (fC) | 0.522 | 0.587 | 0.571 | at most 1 |
| leakage into vtune at 125 C, vtune 0.5 / 1.3 V (pA) | 6.48 / 4.86 | 6.38 / 4.77 | 6.60 / 4.95 | |
| worst leakage at 125 C (pA) | 6.48 | 6.38 | 6.60 | at most 50 |
| charge at -20, -10, 0, +10, +20 ps (fC) | -20.6, -10.3, +2.79, +16.0, +27.7 | -11.9, -3.22, +6.58, +17.5, +27.1 | -25.1, -17.9, -5.38, +10.8, +23.1 | |
| detector gain, fit over ±20 ps (fC/ps) | 1.229 | 0.987 | 1.251 | 1.22 at tt |
| detector gain over ±10 ps, code 8 (fC/ps) | 1.316 | 1.037 | 1.432 | |
| detector gain times R1, fit over ±20 ps, against tt | 1 | 0.955 | 0.855 | 1 ± 0.03 |
| zero-charge offset (ps) | -2.27 | -6.67 | +4.30 | |
| gain against code 8, codes 0, 7, 15 | 0.445, 0.899, 1.668 | 0.488, 0.792, 1.380 | 0.438, 0.988, 1.842 | 0.540, 0.926, 1.714 |
| charge with ss_en low, +20 ps (fC) | -0.0003 | -0.0003 | +0.0015 | 0 |
| charge change from cycle 8 to cycle 9 (fC) | 0.012 | 0.001 | 0.007 | settled |
| supply current (uA) | 509 (0.92 mW) | 508 (0.87 mW) | 523 (0.99 mW) | about 1 mW |

The leakage is a source at every corner and level. About 1.6 pA of its change over vtune comes from the simulator's minimum junction conductance, the rest from the p+ and n+ sources of the two on-switches.

A late tank gives a positive sample and sources current into vtune, which raises the frequency, so the loop locks to the falling zero crossing of v(vcop)-v(vcon) at the sample.

## Deviations from the architecture

- The tank load was not measured on a bench. From the capacitor values it is about 43 fF per side while tracking plus about 9 fF from the holding sampler, against the 25 fF in the interface table.
- The mirrors use lengths of 0.25 um. The mirror chain has about 1 ns from the sample to the pulse, and a slower chain loses gain at the codes with the most output devices.
- The hold nodes have no DC path when their switch is off, so the testbench starts them and vcm with `.ic` near their running levels.
- The start-up pull-up `msu1` is l = 15, because at l = 20 the ss model stops ngspice with a parameter error.

## Open items

- The detector gain times R1 moves by -4.5% at ss and -14.5% at ff against tt (fit over ±20 ps), or -6.3% and -8.6% over ±10 ps, against the 3% share of the trim budget. The supply was not swept apart from the corners. Two causes we expect but did not separate are body effect on `mb2`, whose source sits above vss, and the offset of the zero-charge point at ss and ff, which puts the fit off centre.
- The trim steps do not hold the 8% geometric step. Code 0 gives 0.44 to 0.49 of code 8 against 0.54, and code 7 gives 0.79 at ss against 0.926. Both ends of the range move with the corner, because the first mirror settles more slowly with t2 on and the output stage compresses at the larger currents of the high codes.
- Input offset is estimated from the kit's mismatch coefficients, not simulated. The second mirror is now l = 0.25, so the estimate of about 140 mV at 3 sigma is at best unchanged. Mismatch also gives the dump follower an offset of a few mV, which adds about 40 fF times that offset to each pulse and leaves the off switches with a few mV across them.
- The leakage testbench holds the clocks. A running reference adds charge that cancels over each cycle, which a transient cannot resolve at 1 pA.
- The figures are reduced inside the ngspice decks (`meas`, `vecmax`), and those reductions have no pytest of their own.

## Notes on the kit

- `res_high_po` measured about 320 Ohm per square at w = 1.41 (9.49 kOhm for l = 40 including both heads). One head adds about 221 Ohm, so a short R1 and a long bias resistor would not track over corners.
- `pfet_01v8` needs about 1.24 V of gate drive for 2 uA/um at l = 1. A PMOS input pair could not fit at a common mode that suits an NMOS switch, so the pair is NMOS and the switch is lvt.
- Some fingered geometries stop ngspice with a model-parameter fatal error (for example `pfet_01v8` w=6 l=1 nf=2, `nfet_01v8` w=6 l=2 nf=6 and w=4.2 l=1 nf=6), and `pfet_01v8` w=0.42 l=20 does at ss and 125 C. `pfet_01v8_lvt` has no model at l = 0.15.
- At 125 C the kit gives about 19 pA/um^2 and 3.6 pA/um for n+ junctions and 5.8 pA/um of perimeter for p+ (tt, 0.9 V of reverse bias), with little p+ area leakage.
