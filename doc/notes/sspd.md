# sspd: sub-sampling detector and pump

## Design

Each tank side is coupled through a MIM of about 200 fF (w = l = 10) onto a node that a 3 kOhm `res_high_po` holds at vcm. An `nfet_01v8_lvt` switch (24/0.15) copies that node onto the hold node, whose capacitance is the gate of the pump's input pair, the switch's own diffusion and 5 fF of estimated wiring. No MIM hold cap is used. The coupling ratio is about 0.53 at 4 GHz, so the tank's 16 mV/ps at 0.32 V gives about 8 mV/ps differential at the hold nodes.

The switches take refclkb directly, through a `res_high_po` of about 70 Ohm whose delay with the switch gates places the sample a few ps after the refclk edge, to match the lag of the hold nodes. An inverter in this place delayed the sample by 17 to 28 ps, far more than the lag. Each hold node also carries a compensation device of half the switch's width, shorted on the hold node and driven by the other clock, so the channel charge of the switch is taken back when it turns off. Without it the held common mode fell by up to 0.4 V and the input pair left saturation.

vcm is the source of an lvt NMOS follower whose gate sits at half the supply (a 60 kOhm `res_high_po` divider with 200 fF). It is one switch threshold below vdd/2, so the switches turn off near the middle of the refclkb edge whatever the corner's threshold, although not whatever the temperature (see Open items). A 48 uA sink and 1 pF hold it against the sampler kick. vcm runs at 0.38 V at tt. After a start 70 mV above it, it settles within about 10 ns, and from 0.95 V within about 20 ns.

A dummy sampler of the same devices runs on refclk. Its hold nodes carry a copy of the pump's input pair, tail, enable switch and first diodes, so the tank sees the same load whichever sampler tracks.

The pulser ANDs refclk with ss_en and shifts the result through five TSPC flip-flops clocked by clk2g through two inverters. The pump pulse is the NOR of qb3 and q5, so it rises on the third clk2g edge after the refclk edge and falls on the fifth, two clk2g periods later. Both pulse edges pass the NOR alone, and an unloaded inverter on q5 matches the load that q3's inverter puts on qb3. The pulse starts about 1.5 ns after the sample, one clk2g period later than in the first cut, which gives the pump chain time to settle. Because ss_en gates the data input, a disabled block never makes a pulse, and a change of ss_en cannot shorten a pulse.

The transconductor is a `pfet_01v8_lvt` pair (20/1) whose wells sit on the tail node, so it has no body effect. Its tail (2.5 times mb1, 48 uA) is mirrored from a constant-gm cell of lvt PMOS devices. In that cell mb2 is four times mb1, its well sits on its own source, and its source carries four `res_high_po` segments of exactly the geometry of R1 in the loop filter. The pair runs at mb1's current density, so its gm follows 1/R1. In an operating-point run of the cell alone at each corner and both temperature ends, gm of mb1 times R1 stayed within -2.1% and +0.6% of its typical value.

Each drain of the pair feeds an NMOS diode (l = 0.5). The holdp side is mirrored once and sinks from the output. The holdn side is mirrored once and then through a wide-swing PMOS mirror (10.3/0.3) that sources into the output. A positive sample (tank late) sources current into vtune, which raises the frequency. The two NMOS mirror outputs sit under cascodes of one bias (vcn), and the PMOS mirror's input and output sit at the same drain voltage, so the output current holds over vtune from 0.5 to 1.3 V. There are two mirror stages on the sourcing side and one on the sinking side, where the first cut had three and two, and each pair branch carries 24 uA against 14.7 uA.

The gain trim multiplies four factors that scale both halves equally, all in the first mirror:
- t3 adds an output device of 0.851 times the base one (a gain of 1.851).
- t0 and t1 add 8% and 16.6% of the base device, and with t3 on also 8% and 16.6% of the t3 device, so the steps multiply. The t0 and t3 device is reached through two pass switches in series.
- t2 switches off part of the diode (a gain of 1.36).

Transmission gates connect the output to vtune during the pulse and to a dump node otherwise. A two-stage amplifier in unity gain holds dump at vtune, so the off switches have almost no voltage across them. These parts, the dump capacitance and the follower's compensation are those of the first cut. With ss_en low the pump tail is switched off, so no current is steered into dump while the detector is idle.

| port | direction | function |
|---|---|---|
| vcop, vcon | in | tank, DC at vdd, AC-coupled inside |
| refclk, refclkb | in | complementary reference, refclkb drives the main switches (they sample as it falls) and refclk the dummy's |
| clk2g | in | pulse timing, 2 GHz |
| ss_en | in | pump and pulser enable, active high |
| t0 to t3 | in | gain trim, t0 is the least significant bit |
| vtune | in/out | pump output, filter node |
| vdd, vss | supply | 1.8 V, ground |

The internal nodes that benches set are holdp, holdn, holdp_dummy, holdn_dummy and vcm. They now run near 0.4 V (holds) and 0.38 V (vcm) at tt.

```
 vcop ─┤├── acp ──[switch]── holdp ──┬── mpp ── dp (diode) ── mirror ── cascode ──────────────────┐
 200 fF      │    gate: refclkb        └── compensation (refclk)                                 ├── out ── steering ── vtune
          3 kOhm  via 70 Ohm                 tail (2.5 x mb1, well of the pair)                  │                  └─ dump
             │                         ┌── mpn ── dn (diode) ── mirror ── cascode ── PMOS mirror ─┘
            vcm (follower on vdd/2)    │
 vcon ─┤├── acn ──[switch]── holdn ────┘
 dummy sampler on refclk, with a copy of the pair, tail and diodes on its hold nodes
 refclk AND ss_en ── five TSPC on clk2g ── NOR(qb3, q5) ── pulse, pulse_b
```

## Offset from the kit's mismatch

The offset was worked from each device's kit sigma of Vt, not from samples. The sky130 models add a Vt shift of `sw_mm_vth0_<device>` times a unit Gaussian over the square root of W·L, with `MC_MM_SWITCH` turning it on. The coefficients in `models_global.spice` are 3.356 mV um (`nfet_01v8`, scaled by a geometry factor in its own delvto), 5.456 mV um (`nfet_01v8_lvt`), 5.856 mV um (`pfet_01v8`) and 10.89 mV um (`pfet_01v8_lvt`). The gate-oxide mismatch lines of the 1.8 V devices are commented out in the kit.

`bench/sspd_mismatch.py` copies the pump with the hold nodes and the output as ports, puts a zero source in series with each gate of the signal path at code 8, and holds the output at 0.9 V. A 1 mV step on each gate is referred to the hold nodes through the pump's own transconductance from the same operating point. Each row's sigma is the kit sigma of Vt times that referral. The table is from `signoff sim signoff/rastank.toml sspd_mismatch --corner tt` (run `p_mm_tt`, schematic), and the totals at ss and ff from the same bench at those corners.

| device | w / l (um) | kit sigma Vt (mV) | referred to holds (per V) | sigma at holds (mV) |
|---|---|---|---|---|
| m3_in (pfet_01v8) | 10.3 / 0.3 | 3.33 | 1.42 | 4.74 |
| m3_out (pfet_01v8) | 10.3 / 0.3 | 3.33 | 1.42 | 4.73 |
| m1p_out (nfet_01v8) | 1.49 / 0.5 | 5.28 | 0.82 | 4.31 |
| m1n_out (nfet_01v8) | 1.49 / 0.5 | 5.28 | 0.81 | 4.29 |
| m1p_out3 (nfet_01v8) | 1.268 / 0.5 | 5.95 | 0.68 | 4.04 |
| m1n_out3 (nfet_01v8) | 1.268 / 0.5 | 5.95 | 0.68 | 4.02 |
| m1p_in (nfet_01v8) | 2.941 / 0.5 | 3.37 | 1.06 | 3.58 |
| m1n_in (nfet_01v8) | 2.941 / 0.5 | 3.37 | 1.06 | 3.56 |
| mpp (pfet_01v8_lvt) | 20 / 1 | 2.44 | 1.00 | 2.44 |
| mpn (pfet_01v8_lvt) | 20 / 1 | 2.44 | 1.00 | 2.44 |
| m1p_in2 (nfet_01v8) | 1.059 / 0.5 | 6.83 | 0.35 | 2.38 |
| m1n_in2 (nfet_01v8) | 1.059 / 0.5 | 6.83 | 0.35 | 2.37 |
| m3_outc (pfet_01v8) | 12 / 0.5 | 2.39 | 0.14 | 0.34 |
| m3_inc (pfet_01v8) | 12 / 0.5 | 2.39 | 0.14 | 0.33 |
| mcas_p (nfet_01v8) | 8 / 0.5 | 1.90 | 0.02 | 0.03 |
| mcas_n (nfet_01v8) | 8 / 0.5 | 1.90 | 0.02 | 0.03 |

The total is 12.8 mV at 1 sigma at tt, 13.8 mV at ss and 12.7 mV at ff, so 3 sigma is 38.3 / 41.4 / 38.1 mV against 15 mV. On the hold slope at 0.32 V that is 4.7 ps at tt and 4.9 ps at ss. The input pair is 3.4 mV of it, 7% of the variance. The two mirrors refer almost one to one because the pair runs at a gm/Id close to theirs, and the output devices are smaller than their diodes. The table leaves out the switches' charge-injection mismatch and the offset of the dump follower.

## Results

All figures are from the schematic, run with `signoff sim signoff/rastank.toml BENCH --corner C` (runs in `build/work/sspd/`). The bench `sspd` runs the tank at 0.36 V peak through 50 Ohm with clk2g 250 ps after refclk, trim code 8 and vtune 0.9 V unless another is given, and reads the fourth reference cycle. The settling runs gate off two clk2g edges after the measured refclk edge, so the same pulse comes 1 ns later, and the settling figure is the charge over ±10 ps against that later pulse. The bench `sspd_hold` runs the tank at 0.32 V peak, reads the held difference 0.5 ns after the second refclk edge at -5 and +5 ps, and takes the transfer and lag from an AC analysis at 4 GHz with the main sampler tracking. The transfer ratio divides by 0.5314, the typical value at 27 C that the deck holds, so the row can be judged at each corner and temperature on its own.

Runs: `p_sspd_tt`, `p_sspd_ss`, `p_sspd_ff` (bench `sspd`), `p_hold_tt27` (`--at temp=27`), `p_hold_tt`, `p_hold_ss`, `p_hold_ff` (bench `sspd_hold`, at -40 and 125 C), `p_leak_*` and `p_mm_*`.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| pulse width (ps) | 996.7 | 1006.1 | 993.0 | 980 to 1020 |
| hold slope at 0.32 V, -40 / 125 C (mV/ps) | 8.36 / 7.95 | 8.90 / 8.37 | 7.83 / 7.46 | at least 5 |
| hold slope at 27 C (mV/ps) | 8.20 | | | |
| transfer at 4 GHz, -40 / 125 C | 0.5447 / 0.5201 | 0.5817 / 0.5504 | 0.5041 / 0.4876 | |
| transfer against 0.5314 (tt, 27 C), -40 / 125 C | **1.025** / 0.979 | **1.095** / **1.036** | **0.949** / **0.918** | 0.97 to 1.03 |
| lag of the hold nodes, -40 / 125 C (ps) | 1.00 / 3.81 | 1.52 / 4.77 | 0.45 / 2.92 | |
| nominal zero at the hold nodes, -40 / 125 C (ps) | **2.81** / **-2.64** | **2.72** / **-3.40** | **2.31** / **-2.33** | -1.5 to 1.5 |
| nominal zero at 27 C (ps) | 0.54 | | | |
| charge at -20, -10, 0, +10, +20 ps (fC) | -19.8, -11.9, -1.1, +9.8, +18.1 | -12.4, -5.7, +2.7, +11.1, +17.4 | -25.4, -16.1, -3.6, +8.5, +17.8 | |
| detector gain over ±10 ps, code 8 (fC/ps) | 1.082 | 0.840 | 1.229 | 1.079 at tt |
| detector gain, fit over ±20 ps (fC/ps) | 0.973 | 0.764 | 1.110 | |
| gain over ±10 ps times R1, against tt | 1 | **0.923** | **0.954** | 1 ± 0.03 |
| zero-charge offset of detector and pump (ps) | +1.14 | -3.58 | +3.28 | |
| settled charge within the pulse (%) | 100.4 | 98.5 | 100.5 | at least 98 |
| gain against code 8, codes 0, 7, 15 | 0.568, 0.927, 1.388 | 0.565, 0.863, 1.157 | 0.578, 0.962, 1.545 | 0.540, 0.926, 1.714 |
| net charge at vtune 0.5 / 0.7 / 0.9 / 1.1 / 1.3 V (fC) | -0.20 / -0.34 / -0.24 / -0.25 / -0.51 | +0.07 / -0.13 / -0.14 / -0.25 / -0.53 | -0.41 / -0.42 / -0.39 / -0.31 / -0.54 | |
| worst net charge (fC) | 0.505 | 0.531 | 0.537 | at most 1 |
| charge with ss_en low, +20 ps (fC) | -0.0001 | +0.0001 | +0.0003 | 0 |
| charge change from cycle 3 to cycle 4 (fC) | -0.027 | +0.004 | -0.051 | settled |
| leakage into vtune at 125 C, worst of 0.5 to 1.3 V (pA) | 6.48 | 6.38 | 6.60 | at most 50 |
| offset at the hold nodes, 1 sigma (mV) | 12.8 | 13.8 | 12.7 | 5 (15 at 3 sigma) |
| supply current (uA) | 580 (1.04 mW) | 552 (0.94 mW) | 620 (1.17 mW) | about 1.2 mW |

The bold figures miss. The hold-node figures come from the schematic at 0.32 V, and the detector gain from 0.36 V, so the gain over ±10 ps is 0.82 times the first cut's 1.316 fC/ps at tt. The settled charge is above 100% where the held difference droops slightly over the nanosecond between the two pulse positions. The leakage is unchanged from the first cut, because the steering switches and the dump follower are.

The `sspd` bench takes about 4 CPU minutes a corner and `sspd_hold` about 0.5 a temperature, against the 2 CPU minutes a corner aimed at for the detector decks together.

A late tank gives a positive sample and sources current into vtune, which raises the frequency, so the loop locks to the falling zero crossing of v(vcop)-v(vcon) at the sample.

## Static phase error over 100 seeds

`make offset-population` runs the offset bench with 100 mismatch seeds at tt and ss (schematic, worst of the corner's own temperature and 125 C in both divider states, 0.32 V, trim code 7, vtune 0.945 V) and prints mean and sigma from the samples' `phase_error_ps`. The run of the bench as it stands in this tree gave the figures below. Both corners miss the ±10 ps row, and the mean sets the miss, as in the 20-sample runs.

| corner | samples | mean (ps) | sigma (ps) | mean - 3 sigma / mean + 3 sigma (ps) | lowest / highest sample (ps) |
|---|---|---|---|---|---|
| tt | 100 | 13.8 | 2.61 | 5.97 / 21.64 | 7.08 / 20.20 |
| ss | 100 | 15.2 | 2.81 | 6.78 / 23.62 | 7.62 / 22.17 |

Every sample's worst case was at 125 C. The target exits non-zero because the row misses.

## Open items

- The transfer misses ±3% at ss and ff. The MIM coupling cap moves ±11.5% with the cap corner, while the hold capacitance is mostly the pair's gate and the switch diffusion. A coupling cap of gate oxide, or a MIM hold cap that dominates the gate, is the next thing to try, and it should come before any further tuning of the switch.
- The nominal zero moves about 5.5 ps from -40 to 125 C at every corner. The replica sets the switches' threshold, but the point on the edge where the switch lets go and the hold nodes' lag (1.0 to 4.8 ps) both move with temperature in the same direction. The resistor in the gate line centres the spread on the refclk edge.
- The offset is 38 to 41 mV at 3 sigma against 15 mV. The mirrors that settle within the pulse at ss are too small to match. More branch current alone does not help, because the pair runs at a gm/Id close to the mirrors' and their referral stays near one. A pair in weaker inversion, a lower-gm mirror with source degeneration or a later pulse for larger mirrors are the candidates.
- Gain times R1 is 7.7% low at ss and 4.6% low at ff. At ff it follows the transfer. At ss the pump itself loses about 11%.
- The trim compresses at the high codes (code 15 gives 1.16 to 1.55 of code 8 against 1.714), and code 7 loses the t3 path's settling at ss.
- The tank load of the two samplers was not measured on a bench. They are built alike, with the same devices on both hold pairs and clocks of equal load, but an AC check with floating hold nodes gave no usable reading.
- The bench decks take longer than the 2 CPU minutes a corner aimed at.
- The pulse now starts about 1.5 ns after the sample, where the first cut started at about 1.0 ns.
- vcm and the hold nodes run near 0.38 and 0.4 V at tt, where the first cut ran at 0.95 and 0.9 V. Benches that start them with an initial condition at the old levels see vcm fall back over about 20 ns.

## Notes on the kit

- `res_high_po` measured about 320 Ohm per square at w = 1.41, with about 221 Ohm in each head, so a short R1 and a long bias resistor would not track over corners.
- The lvt PMOS Vt mismatch coefficient is almost twice that of `pfet_01v8` and three times that of `nfet_01v8`. It is the price of an input common mode low enough for a fast NMOS switch.
- An `nfet_01v8_lvt` switch at 0.9 V of common mode has 13.7 kOhm um at ss and 125 C against 1.6 kOhm um at ff and -40 C, and at 0.45 V it has 2.1 and 0.73 kOhm um. The sampler common mode was lowered for this reason.
- `pfet_01v8_lvt` has no model at l = 0.15, and `pfet_01v8` w=0.42 l=20 stops ngspice at ss and 125 C.
- At 125 C the kit gives about 19 pA/um^2 and 3.6 pA/um for n+ junctions and 5.8 pA/um of perimeter for p+ (tt, 0.9 V of reverse bias), with little p+ area leakage.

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
