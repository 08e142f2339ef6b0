# sspd: sub-sampling detector and pump

## Design

Each tank side is coupled through a MIM of about 200 fF (w = l = 10) onto a node that a 3 kOhm `res_high_po` holds at vcm. An `nfet_01v8_lvt` switch (24/0.15) copies that node onto the hold node, whose capacitance is the gate of the pump's input pair, the switch's own diffusion and 5 fF of estimated wiring. No MIM hold cap is used. The coupling ratio is about 0.53 at 4 GHz, so the tank's 16 mV/ps at 0.32 V gives about 8 mV/ps differential at the hold nodes.

The switches take refclkb directly from the reference buffer's driver, through a `res_high_po` of about 58 Ohm, so no stage sits between the `refclk` pin, where the phase is read, and the switch gates. The driver gives gate falls of at most 30 ps at every corner and temperature end. With 65 to 76 ps falls the switches let go about 0.2 V above mid-supply, well before the edge's middle, and the zero followed the slew. An inverter in the gate line delayed the sample by 17 to 28 ps, and one sized for a 30 ps fall would move it by 34 ps over corners. The resistor's delay with the switch gates, together with the split of `refclk`'s driver, places the zero near the `refclk` edge, and its rise with temperature offsets part of the hold nodes' growing lag. Each hold node also carries a compensation device of half the switch's width, shorted on the hold node and driven by the other clock, so the channel charge of the switch is taken back when it turns off. Without it the held common mode fell by up to 0.4 V and the input pair left saturation.

vcm is the source of an lvt NMOS follower (0.84/0.15) whose gate sits at 0.69 of the supply (a 45 kOhm `res_high_po` divider with 200 fF). It is one switch threshold and an overdrive below vmid, so the switches turn off at the same point of the refclkb edge whatever the corner's threshold. At its 48 uA the follower runs near 57 uA/um, where its Vgs hardly moves with temperature, so vcm does not follow the threshold's fall when hot and the switches let go later on the edge. This offsets part of the hold nodes' lag, which grows when hot. With a 60 um follower at half the supply vcm rose 110 mV from -40 to 125 C and the nominal zero moved 7 ps. A 48 uA sink and 1 pF hold vcm against the sampler kick. vcm runs at 0.37 V at tt and 27 C, 0.36 to 0.38 V from -40 to 125 C, 0.24 V at ss and 0.50 V at ff (operating point of the reference alone with an ideal 48 uA sink). Its recovery after a kick was not measured again after the follower was narrowed, which raised its output resistance about fourfold.

A dummy sampler of the same devices runs on refclk. Its hold nodes carry a copy of the pump's input pair, tail and enable switch, and each drain a low-Vt diode of the main side's 26 units in one device, so the tank sees the same load whichever sampler tracks.

The pulser ANDs refclk with ss_en and shifts the result through five TSPC flip-flops clocked by clk2g through two inverters. The pump pulse is the NOR of qb3 and q5, so it rises on the third clk2g edge after the refclk edge and falls on the fifth, two clk2g periods later. Both pulse edges pass the NOR alone, and an unloaded inverter on q5 matches the load that q3's inverter puts on qb3. The pulse starts about 1.5 ns after the sample, one clk2g period later than in the first cut, which gives the pump chain time to settle. Because ss_en gates the data input, a disabled block never makes a pulse, and a change of ss_en cannot shorten a pulse.

The transconductor is a `pfet_01v8_lvt` pair (10/1.7) whose wells sit on the tail node, so it has no body effect. At about a third of the W/L of the first cut's 20/1 pair it runs at a higher overdrive. A pair in stronger inversion puts more of its gate on the hold node, so its area (17 um² against 20) is set for the same tank-to-hold transfer (0.528 against 0.531 at tt and 27 C, `sspd_hold`). Its gm over the ±90 mV that the holds differ by at ±10 ps then compresses by 1 to 2.5% where the 20/1 pair lost 2.5 to 5.8% (DC cut, worst at ss and -40 C). Its tail (2.5 times mb1, 48 uA at tt) is mirrored from a constant-gm cell of lvt PMOS devices. In that cell mb2 is four times mb1, its well sits on its own source, and its source carries four `res_high_po` segments of exactly the geometry of R1 in the loop filter, so gm of mb1 follows 1/R1. The pair runs at the same current as before and has about 0.6 to 0.7 V across it at every corner and temperature end (DC cut), where the first pair had 0.22 V at ss and 125 C and left saturation.

Each drain of the pair feeds a wide-swing NMOS mirror of low-Vt units. The diode units sit under a cascode (gate on vcn) of the same density as the output cascodes, so diode and output units see the same drain voltage. Every device of the first mirror is one repeated `nfet_01v8_lvt` of 0.42/0.5, and the ratios are counts. The kit scales each device's corner shift of Vt by a factor of its own W and L, so devices of different sizes, or fingered devices of different finger counts, move apart over the corners by up to 24% at ss and -40 C. The holdp side is mirrored once and sinks from the output. The holdn side is mirrored once and then through a wide-swing PMOS mirror (10.3/0.3 under 9/0.2 cascodes) that sources into the output. A positive sample (tank late) sources current into vtune, which raises the frequency.

The PMOS mirror now sits about 0.2 V into saturation (vcp from an l = 1.5 diode). Its cascodes are short because the wide-swing loop through pd and p3m rang with about 1.5 ns period with l = 0.5 cascodes, and the pulse window caught different phases of that ring at different trim codes. Both cascode gates, vcn and vcp, carry 0.8 pF of MIM so the cascodes' gate capacitance cannot kick them.

The gain trim is four unit counts:

| bit | units | factor |
|---|---|---|
| t3 | 11 output units on the base 13 | 24/13 = 1.846 |
| t2 | 7 of the 26 diode units switched off | 26/19 = 1.368 |
| t1 | 2 units on the base, 2 more on the t3 bank | 15/13 and 13/11 of each bank |
| t0 | 1 unit on the base, 1 more on the t3 bank | 14/13 and 12/11 of each bank |

Code 8 is 24 output units against 26 diode units. The units of a bank share one gate, which a low-Vt pass switch connects to the diode, and the t0 and t1 units of the t3 bank are reached through two pass switches in series. Regular-Vt pass switches had 0.1 V of overdrive at ss and -40 C and left the t3 bank's gate about 1 ns behind the diode.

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
          3 kOhm  via 58 Ohm                 tail (2.5 x mb1, well of the pair)                  │                  └─ dump
             │                         ┌── mpn ── dn (diode) ── mirror ── cascode ── PMOS mirror ─┘
            vcm (follower, 0.69 vdd)   │
 vcon ─┤├── acn ──[switch]── holdn ────┘
 dummy sampler on refclk, with a copy of the pair, tail and diodes on its hold nodes
 refclk AND ss_en ── five TSPC on clk2g ── NOR(qb3, q5) ── pulse, pulse_b
```

## Offset from the kit's mismatch

The offset was worked from each device's kit sigma of Vt, not from samples. The sky130 models add a Vt shift of `sw_mm_vth0_<device>` times a unit Gaussian over the square root of W·L, with `MC_MM_SWITCH` turning it on. The coefficients in `models_global.spice` are 3.356 mV um (`nfet_01v8`, scaled by a geometry factor in its own delvto), 5.456 mV um (`nfet_01v8_lvt`), 5.856 mV um (`pfet_01v8`) and 10.89 mV um (`pfet_01v8_lvt`). The gate-oxide mismatch lines of the 1.8 V devices are commented out in the kit.

`bench/sspd_mismatch.py` first runs two reference cycles of the whole detector at the corner and temperature (tank at 0.32 V peak on its zero, code 8) and reads the held common mode. It then copies the pump with the hold nodes and the output as ports, puts a zero source in series with each gate of the signal path at code 8, holds the hold nodes at that level and the output at 0.9 V. A 1 mV step on each gate is referred to the hold nodes through the pump's own transconductance from the same operating point. Each row's sigma is the kit sigma of Vt times that referral. The first mirror's units are grouped below, each unit of 0.42/0.5 having a kit sigma of 11.9 mV. The table is from `signoff sim` of the `sspd_mismatch` bench at tt (schematic, on the working copy that was ported). At ss and ff the corner's own temperature is the 125 C and -40 C column.

| devices | kit sigma Vt (mV) | referred to holds (per V, each) | sigma at holds (mV, group) |
|---|---|---|---|
| m3_in (pfet_01v8, 10.3/0.3) | 3.33 | 2.17 | 7.23 |
| m3_out (pfet_01v8, 10.3/0.3) | 3.33 | 2.16 | 7.18 |
| holdp outputs at code 8, 24 units | 11.9 | 0.12 | 7.13 |
| holdn outputs at code 8, 24 units | 11.9 | 0.12 | 7.11 |
| holdp diode, 26 units | 11.9 | 0.11 | 6.82 |
| holdn diode, 26 units | 11.9 | 0.11 | 6.80 |
| mpp, mpn (pfet_01v8_lvt, 10/1.7) | 2.64 | 1.00 | 2.64 each |
| cascodes | | under 0.05 | 0.2 or less |

The total at tt and 27 C is 17.7 mV at 1 sigma, 53.0 mV at 3 sigma against 15 mV.

| corner | hold level, -40 / corner / 125 C (V) | pump gm (uS) | offset, 3 sigma (mV) |
|---|---|---|---|
| tt (27 C) | 0.368 / 0.401 / 0.450 | 118.6 / 115.6 / 107.9 | 51.1 / 53.0 / 55.0 |
| ss (125 C) | 0.274 / 0.362 | 103.7 / 94.3 | 46.5 / 51.0 |
| ff (-40 C) | 0.491 / 0.565 | 138.7 / 127.3 | 55.8 / 58.7 |

The first detector read 38.3 mV at tt with its table taken at a fixed 0.42 V. The offset rose because the source mirror, now in saturation, refers at about 2 where it referred at 1.4, and because the low-Vt units run at a higher gm/I than the pair. The table leaves out the switches' charge-injection mismatch and the offset of the dump follower.

## Results

All figures are from the schematic, run with `signoff sim signoff/rastank.toml BENCH --corner C` (runs in `build/work/sspd/`). The bench `sspd` runs the tank at 0.36 V peak through 50 Ohm with clk2g 250 ps after refclk, trim code 8 and vtune 0.9 V unless another is given, and reads the fourth reference cycle. The pump's own figures are in Pump over corners and temperature. The bench `sspd` runs its gain, code and settling transients alone at the temperature ends (`ends = 1` on those rows), and its whole list at the corner's own temperature.

The bench `sspd_hold` runs the tank at 0.32 V peak through 50 Ohm and the clocks through 100 Ohm with 40 ps edges. It reads the held difference 0.5 ns after the second refclk edge with the tank sources shifted by -5 and +5 ps. In the same two runs it measures each phase as the refclk pin's 50% rise less the nearest falling zero crossing of v(vcop)-v(vcon), the sign the `offset` bench uses, and reads the zero on the line through the two samples against those phases. The sampler's kick moves the loaded crossing by 9.2 to 9.4 ps for the sources' 10 ps, so the slope row stays per ps of the sources' shift, and the slope against the pin phase is printed beside it. A failed measure ends the run with no figures. The transfer and lag come from an AC analysis at 4 GHz with the main sampler tracking, and the transfer ratio divides by 0.5314, the typical value at 27 C that the deck holds. Driven with the reference buffer's own edges, taken from an `offset` run at tt and 125 C before the buffer was changed, the hold-node zero read +14.56 ps against +4.48 ps with the deck's sources, and the `offset` bench's zero charge in that run was 0.54 ps lower, which is the pump's own offset.

Runs: `p_sspd_tt`, `p_sspd_ss`, `p_sspd_ff` (bench `sspd`), `p_hold_tt27` (`--at temp=27`), `p_hold_tt`, `p_hold_ss`, `p_hold_ff` (bench `sspd_hold`, at -40 and 125 C), `p_leak_*` and `p_mm_*`.

| figure | tt | ss | ff | target |
|---|---|---|---|---|
| hold slope at 0.32 V, -40 / 125 C (mV/ps) | 8.36 / 7.95 | 8.90 / 8.37 | 7.83 / 7.46 | at least 5 |
| hold slope at 27 C (mV/ps) | 8.20 | | | |
| transfer at 4 GHz, -40 / 125 C | 0.5447 / 0.5201 | 0.5817 / 0.5504 | 0.5041 / 0.4876 | |
| transfer against 0.5314 (tt, 27 C), -40 / 125 C | **1.025** / 0.979 | **1.095** / **1.036** | **0.949** / **0.918** | 0.97 to 1.03 |
| lag of the hold nodes, -40 / 125 C (ps) | 1.00 / 3.81 | 1.52 / 4.77 | 0.45 / 2.92 | |
| nominal zero at the hold nodes, -40 / 125 C (ps) | **2.81** / **-2.64** | **2.72** / **-3.40** | **2.31** / **-2.33** | -1.5 to 1.5 |
| nominal zero at 27 C (ps) | 0.54 | | | |

The bold figures miss. The hold-node figures come from the schematic at 0.32 V.

`sspd_hold` takes about 0.5 CPU minutes a temperature.

A late tank gives a positive sample and sources current into vtune, which raises the frequency, so the loop locks to the falling zero crossing of v(vcop)-v(vcon) at the sample.

## Pump over corners and temperature

The pump's rows run at both temperature ends of every corner as well as at the corner's own temperature. The settling figure is the charge of the pulse over ±10 ps against the pump's static charge, which an operating point at the end of the deck gives: it pins the hold nodes to the levels held in the +10 and -10 ps runs and the pulse high, and multiplies the DC current into vtune by the measured pulse width. The gain times R1 divides the gain at code 8 by the held slope of the same runs (mV/ps), multiplies it by a `res_high_po` of R1's geometry read in the same deck, and divides by its value at tt and 27 C, which the deck holds. The code ratios are judged against 1.08^(code-8), which is 0.540, 0.926 and 1.714 at codes 0, 7 and 15.

All figures are from `signoff sim` of the `sspd` bench on working copies of the schematic with this pump and the sampler, vcm follower and gate line of the first detector, 0.36 V tank, vtune 0.9 V. They were not rerun with the narrow vcm follower, which moves the hold level at ss and ff. The ratio divides by 200.8, the value at tt and 27 C.

| figure | tt -40 / 27 / 125 C | ss -40 / 125 C | ff -40 / 125 C | limit |
|---|---|---|---|---|
| gain at code 8 (fC/ps) | 1.036 / 1.040 / 1.003 | 0.959 / 0.965 | 1.132 / 1.078 | |
| held slope over ±10 ps (mV/ps) | 9.17 / 9.19 / 9.17 | 9.69 / 9.69 | 8.70 / 8.63 | |
| gain times R1 against tt 27 C | 0.974 / 1 / 1.018 | **0.962** / **1.047** | **0.966** / 1.002 | 0.97 to 1.03 |
| codes 0, 7, 15 against code 8 | 0.540, 0.912, 1.668 / 0.546, 0.912, 1.683 / 0.545, 0.911, 1.687 | 0.535, 0.916, 1.625 / 0.548, 0.911, 1.653 | 0.548, 0.913, 1.686 / 0.546, 0.911, 1.687 | |
| worst code error against the law (%) | 2.66 / 1.83 / 1.56 | **5.20** / **3.54** | 1.63 / 1.57 | at most 3 |
| charge against the static charge (%) | 98.5 / 99.5 / 101.7 | 100.3 / 106.3 | **96.0** / 98.7 | at least 98 |
| worst net charge, vtune 0.5 to 1.3 V (fC) | 0.46 / 0.53 / 0.68 | 0.50 / 0.74 | 0.52 / 0.73 | at most 1 |
| pulse width (ps) | 990.3 / 996.7 / 1004.6 | 983.3 / 1006.1 | 993.0 / 1001.4 | 980 to 1020 |
| power of the block (mW) | 0.94 / 1.06 / 1.19 | 0.77 / 0.97 | 1.19 / 1.53 | |

Leakage into vtune with ss_en low at 125 C is 6.48 / 6.38 / 6.60 pA at tt / ss / ff (`sspd_leak`, run before the last change of the pair, which is off with ss_en low). The gain times R1 divided by the settling figure, which is the static gain times R1, is 0.959 at ss -40 C, 0.985 at ss 125 C and 1.007 at ff -40 C, so two of the three misses are dynamic. At ss and 125 C the charge overshoots its static value and at ff and -40 C it falls short, while the pump's inner nodes (pd and the diode pair) have settled before the pulse starts, so the remaining error sits at the output node and its steering, not in the mirrors. At ss and -40 C the static gain itself is 4% low, and code 15 compresses.

The `sspd` bench takes 4.4 to 4.9 minutes of wall time a run on the shared machine (17 transients and two operating points), so about 14 minutes a corner with its three temperatures.

## Static phase error over 100 seeds

`make offset-population` runs the offset bench with 100 mismatch seeds at tt and ss (schematic, worst of the corner's own temperature and 125 C in both divider states, 0.32 V, trim code 7, vtune 0.945 V) and prints mean and sigma from the samples' `phase_error_ps`. It was run on commit e98eb21's circuit (the stronger refclkb driver and the unit-device pump) with 8 jobs. Both corners now meet the ±10 ps row over the population. The target still exits non-zero, because the nominal-zero row that the same bench prints misses at ss and -40 C (-3.14 ps against ±2).

| corner | samples | mean (ps) | sigma (ps) | mean - 3 sigma / mean + 3 sigma (ps) |
|---|---|---|---|---|
| tt | 100 | +1.02 | 2.44 | -6.30 / +8.34 |
| ss | 100 | +2.19 | 2.34 | -4.82 / +9.20 |

Before this change the same run gave +13.8 ps mean and 2.61 ps sigma at tt and +15.2 and 2.81 ps at ss. The sigma stayed near 2.4 ps although the per-device table rose from about 38 to about 52 mV, so the table still does not predict the population. The 20 fixed seeds of CI read 2.67 to 3.52 ps at the three corners, and ff, where the 20 samples miss, was not run with 100 seeds. The offset target of about 4.5 ps at 3 sigma is not met (7.0 to 7.3 ps).

## Open items

- The transfer misses ±3% at ss and ff. The MIM coupling cap moves ±11.5% with the cap corner, while the hold capacitance is mostly the pair's gate and the switch diffusion. A coupling cap of gate oxide, or a MIM hold cap that dominates the gate, is the next thing to try, and it should come before any further tuning of the switch.
- The hold-node zero of `sspd_hold` (ideal 40 ps edges through 100 Ohm) moves 1.9 to 2.7 ps from -40 to 125 C (+1.21 / +3.49 ps at tt, +0.99 / +3.66 ps at ss, +1.10 / +2.96 ps at ff), where it moved about 5.5 ps with the 60 um follower, and it misses ±1.5 ps when hot. The gate resistor and the split of `refclk`'s driver centre the zero for the buffer's own edges, not for that deck's ideal ones.
- With the buffer's own edges and nominal devices the offset bench reads -0.23 ps at tt and 27 C, -1.69 / +1.37 ps at tt, -4.10 / +2.26 ps at ss and +0.23 / +0.12 ps at ff at -40 / 125 C, against ±2 ps. The ss -40 C figure comes from a pair of cycles whose charges differ by only 0.12 fC/ps, a quarter of the gain at the other corners, and the same circuit read -1.71 ps in a run whose clock load copy still had the 70 Ohm resistor, so the slow and cold pump's cycle-to-cycle carry-over sets that reading more than the sampler does. With the pump as it now stands in this tree the same bench reads -0.79 / +0.94 ps at tt, -3.14 / +2.30 ps at ss and +0.74 / -0.54 ps at ff, and the ss -40 C reading again comes from a pair 0.24 fC/ps apart (the other divider state reads -1.41 ps).
- vcm at ss is 0.24 V, lower than with the 60 um follower at half the supply, and the present pump loses gain there: 0.619 fC/ps at code 8 and 1.08 times that at code 15, against 0.840 and 1.157 before (`sspd` bench, ss, schematic; tt reads 1.076 fC/ps against 1.082). With the 60 um follower at half the supply, the new buffer and the 58 Ohm gate resistor the offset bench reads -2.99 / +2.89 ps at tt, -4.02 / +3.69 ps at ss and -0.41 / +2.58 ps at ff (nominal devices, -40 / 125 C). The follower and the pump's input common mode have to be settled together.
- The offset is 46.5 to 58.7 mV at 3 sigma against 15 mV, at the hold nodes' running level. The source mirror (7.2 mV each device at 1 sigma) and the first mirror's units (6.8 to 7.1 mV each group) set it. A source mirror of twice the width gave code 0 only 95.6% of its static charge at ss and -40 C in the DC cut. The candidates are more current through a larger source mirror, within the 3 mW that the block may take.
- Gain times R1 misses at ss -40 C (0.962), ss 125 C (1.047) and ff -40 C (0.966), and the settling figure at ff -40 C (96.0%). See Pump over corners and temperature.
- Code 15 gives 1.625 of code 8 at ss -40 C and 1.653 at ss 125 C, against 1.714.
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
