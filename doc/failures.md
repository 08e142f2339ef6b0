# Design failures

Each entry is a failure met while the blocks and benches were brought up, with its cause and the fix. Figures are from the schematic at tt unless stated.

## Oscillator

- The first coil (0.95 nH a side) gave 0.81 V of swing at 3 mA. The tank resistance was twice the hand estimate. The inductance was cut to about a third and the capacitance raised to match.
- Long or wide varactor cells have a Q of only 3 to 8 in the transition region in the kit model. Short cells (w 3, l 0.15) repeated with the kit multiplier `vm` are used instead.
- A 60 um pair gave a start-up gain of 2.1 with q 10. The pair was widened to 150 um.
- A fixed initial condition of 1.82/1.78 V at a 1.89 V supply kicked the tank to 3.8 V and gave a false stress figure. The initial condition now follows vdd, and stress is taken over the settled window only.
- With the pair body on vss, drain to body reached about 2.3 V at the swing peak. The body is tied to the tail, which needs an isolated p-well in layout.
- After start the varactor gates sat a few mV below their ladder taps (rectification as the swing grew) and recovered through 50 kOhm gate resistors from a ladder of 10 kOhm steps. That took about 1 us, and the free-running frequency fell by about 2 MHz over the first 300 ns, so any preset read early was wrong. The ladder steps are now about 370 Ohm with 2 pF on each used tap, and the gate resistors 10 kOhm. With its loads and the filter on vtune the frequency still changes by 0.22 to 0.39 MHz from 50 to 200 ns after start (vco bench, tt/ss/ff, CI run). Start-up rectification in the varactor wells lifts vtune by about 4 mV, which decays through R1 into C1 while the gates recover their bias. At 370 Ohm a step the taps themselves sagged and set about 40% of the 26 ns recovery. The steps are now about 92 Ohm (1.08 mA), which gives 15 to 17 ns for gate groups 0 to 2, and the frequency drifts 0.186 MHz from 50 to 200 ns at a 5 ps step (ff, -40 C). Gate resistors of about 6.5 kOhm gave 0.105 MHz but cost 2.1% of tank Q in band 7, so they were not kept. Not fixed yet.
- At the oscillator bench's 10 ps step the 4 ns frequency reading wanders by up to 0.45 MHz between 80 and 200 ns with every bias settled, because the integration error at that step (about 16 MHz) moves as the step control shortens steps. Three runs at ff and -40 C with the same drift read 0.024, 0.183 and 0.267 MHz. At 5 ps the trace is smooth. The bench still reads the settling at 10 ps, so its figure carries that noise.
- A band switch at ff and -40 C put 1.991 V across a bank capacitor. An opening switch leaves its channel charge on the drains, which sit about 0.3 V low for about 20 ns behind their 50 kOhm resistors, and the MIM on the low drain sees that drop on top of the swing. The drains moved from tap4 to tap4h, half a ladder step higher (0.47 V at 1.89 V), which gives 1.932 V. A whole step gave 1.871 V but cost 1% of peak tank impedance in band 7. Wider switches inject more charge (1.974 V), and dummy switches on the inverted bit lowered band 0 by 4.5% (1.969 V).
- The oscillator bench put 50 mV across the tank as an initial condition, about 75 mA in the coil from the operating point. The tank now starts from its balanced operating point with a 10 fC charge pulse.
- Several transients in one ngspice process, with only `alter` between them, gave a false operating point (tank near -3.3 V). A `reset` before each transient fixed it.
- With KLU the 1.3 V transient at ff and 125 C stopped at 10 fs. The oscillator bench uses the default sparse solver.
- With the output buffers' second CML pair on the tank, the oscillator bench at ff and -40 C stopped in CI on "1.15448e+308, 8 out of range for *". The varactor model's cosh had overflowed on a rejected Newton step of the operating point's source stepping, and the product with a constant was reported in that form. Every run of the deck reached its stop time. The ngspice wrapper now takes that form like the cosh overflow, and the bench still checks each run's stop time.

## Output buffer

- Three inverters after the CML stage swung only 0.69 to 1.83 V at 4 GHz. A fourth stage and a wider first inverter fixed it.
- The duty was 44.8% with a P/N ratio of 2 and 55.3% with 2.5. Weak cross-coupled inverters were added after stages 2 and 3, and the third stage trimmed. Stronger cross-coupling (half the forward stage) latches, so it must stay weak.
- A 1/1 um bias diode sat at 1.29 V and left the tail device near triode. Unit fingers of 2/0.5 um bring it to 0.95 V.
- In the IP at band 3 and tail code 4 both buffers stopped at 1.71 V and when cold: `clkp`, `dclk` and the helper divider were static at tt, 1.71 V, 27 C, at tt, -40 C and at ss, -40 C at both supply ends, with the tank at 0.21 to 0.30 V peak (`clock` bench). The standard-threshold inverters have both devices near threshold at their trip point when slow and cold at 1.71 V, so the first inverter swung only 0.28 V peak to peak at 4 GHz, and the quarter-width cross-coupled pairs held the nodes after stages 2 and 3. In a harness fed from sines (ss, 1.71 V, -40 C, 0.15 V peak, 4.4 GHz) half-width pairs, no pairs, and low-threshold first inverters on the single pair did not divide, and the chain driven straight from a 0.55 V peak sine did not either. A second CML pair (eight units, 1.9 kOhm) now sits between the first pair and the coupling caps, the first two inverters use low-threshold devices, the pairs are gone, the third stage is trimmed to a ratio of 3.4 and the output stage is 6/18. The first pair's tail went from eight units to four and the ADC instance draws 5.73 mW at tt (5.55 mW before).
- The testbench's figures were taken without the kit's ngspice init file. With the low-threshold devices that reads the duty 1.8 points high (53.2 against 51.5% at tt). The testbench runs now use the init file.
- The testbench's edge measure paired the 20% crossing of one edge with the 80% crossing of the one before where its window opened inside an edge, and read a negative rise at ss, 1.71 V, -40 C. Each 80% crossing is now searched from its own 20% crossing.
- The whole IP's operating point failed from scratch at -40 C and at ff and 27 C, where the varactor model's cosh overflowed in the Newton steps. The `clock` bench steps the operating point from 27 C in 25 K steps with `.nodeset` hints, tries KLU where SPARSE fails, and otherwise starts its transient from the last operating point that converged.

## Reference buffer

- The self-bias resistor of the first stage (50 kOhm) and the 4 pF coupling settled with about 80 ns after the sine started. The reference edges moved by about 90 ps in all and by 2.6 ps a cycle when the loop closed at 98 ns, which the loop had to track. The resistor is now about 10 kOhm and the edges are within 0.5 ps of their final place by 100 ns, for 8% less slope at the first stage (added jitter estimate 0.29 to 0.31 ps).

## Dividers and PFD

- The first TSPC sizing stopped dividing above 4 GHz because the output node could not rise before the evaluate node precharged. The core was widened and its nfets moved to low Vt.
- With the real load the divider stopped at 6.5 GHz, then at 7.5 GHz on qb's low level. The q buffer, the qb pass gate and the qb inverter were widened. It now divides up to 8.0 GHz at tt.
- A reset path of `nand2_1` and two inverters gave a 276 ps reset pulse and 309 ps up/dn pulses at zero phase error. The flip-flop's own reset-to-output delay (about 170 ps) holds the reset long enough, so the inverters were removed (232 ps).

## Helper pump and swing detector

- Switching the pump's mirror sources kicked the PMOS bias line and gave only 0.25 mA. The drains are switched instead.
- The dn pump kicked the shared bias line and moved the `slip` threshold by 90 ps. The sink mirror's gate is fed through an RC filter.
- The disabled pump leaked 0.84 to 1.60 nA into vtune at 125 C, from the junctions of large switches on vtune and behind the preset legs and from the channels of switches held at zero gate drive. The mirrors are now switched off at their sources, each switch's inner node goes to the opposite rail so that every device on vtune sees at least 0.4 V of reverse gate drive, the preset end switches are split with their middle node pulled to the opposite rail, and the vtune diffusions are inner drains balanced by a small p+ device. Leakage is 7.6, 6.8 and 17.0 pA at tt, ss and ff at 125 C.
- Gating the mirror gates through pass switches let the switch kick raise the pump current by 12 to 20% (tt). The mirror sources are switched instead.
- A pfet switch from a 0.9 V tap to vtune, with its well at vdd, passed only 23 uA at vtune 0 V. The divider stays on vtune with split end switches.
- The up dead zone was 402.5 ps at ss against 400 ps. The first delay stage now runs at 83 uA, which gives 387.5 ps.
- With the rescaled filter (R1 1775 Ohm) the 0.5 mA pump put the helper crossover at 1.62 MHz. The pump is now 1 mA, which gives 3.18 MHz and 77 degrees in a linear calculation.
- The swing comparator never decided at low codes because its inputs sat near 0.55 V. The detector bias was raised to 1.38 V.
- Comparator kickback moved the threshold node by up to 5.7 mV. A 100 fF capacitor holds the node, so the logic must wait two clock cycles after changing the threshold code.
- The swing thresholds were fractions of vdd, so they moved with the supply by construction. The ladder now spans the Vgs of a diode-connected NMOS run near its zero-temperature-coefficient current.
- Fed from a resistor, that diode still moved the trips by 2.2 to 4.1% over supply at tt. The follower sink resistor now hangs from the top tap, so its supply-dependent current drops across the top ladder resistor and cancels most of the rise.
- At ff and -40 C codes 7 and 15 rose about 3.6% from 1.8 to 1.89 V (4.04% supply spread and 4.77% threshold error against 4). The comparator drove the NAND output latch directly, and that latch's input load depends on the state it holds, so each decision favoured the state left by the operating point, which changed with supply. Two inverters now buffer `latch_n` and `latch_p` into a NOR latch.
- At -40 C and 1.71 V (tt, and ss at the slow and cold crossing) the comparator inputs sat at 0.58 to 0.61 V, the input pair stayed in weak inversion and the latch did not regenerate within the clock's high phase, so code 0 never tripped. The comparator's input pair and latch nfets and the four followers are now low-Vt, with the followers at 1.9 um so that the tank load does not rise.
- Run at the temperature ends, the threshold error still misses 4% at tt -40 C (5.39%), tt 125 C (4.61%) and ss -40 C at 1.71 V (7.11%), because the trips rise about 10% from -40 to 125 C while the ladder has almost no temperature coefficient. Not fixed yet.
- The detector testbench set its own temperature, which overrode the corner's. The line was removed.
- Taking the supply shift as the trip at 1.89 V less the trip at 1.71 V hid a 1.8 V trip 3% above both ends at ss. The shift is now the spread over the three supplies.

## Reference buffer and bias

- The first reference buffer (2 pF coupling, n 24 / p 48 um first stage) gave an estimated 0.39 ps of added jitter. The first stage was doubled and the coupling raised to 4 pF (0.29 ps).
- The bench's loads first shared the buffer's supply and inflated its current. They now have their own supply.
- The bias generator did not start at 1.71 V and -40 C (2.3 to 4.9 uA an output at tt, ss and ff, against 33 to 49 uA running), from any supply ramp or with `en` rising after the supply. Its kick tied `vp` to `vn`, so the two diodes shared the supply at about 0.61 V, where the 1/1 sense device could not pull `st` down against the pull-up, and the kick never let go. The bias testbench ran at tt and 27 C only, and every other bench that carries `bias` runs at ss 125 C or ff 1.89 V, where it starts. The kick now pulls `vp` towards vss, and the sense device is 2/1. A 1/1 kick of that kind started every case but overshot the running current 3.4 times, and a 0.42/12 kick took up to 420 ns, so it is 0.42/2 (at most 1.33 times and 153 ns).

## Detector and pump

- A PMOS input pair needed 1.24 V of gate drive and left no headroom. The pair is NMOS with the hold nodes at 0.95 V and an lvt sampling switch.
- The bias start-up device had the wrong polarity and held the bias in a wrong state. It now senses the NMOS gate.
- PMOS trim switches could not pass the 0.6 V mirror gates, so the trim did nothing. They are NMOS.
- Mirrors 2 um long took about 2 ns to settle, which left the gain a third low inside the 1 ns pulse. They are 0.25 to 0.35 um long, which costs input offset (see the pending list).
- The pulse was 1.7% short because its falling edge passed one more inverter. The last flip-flop takes qb3 as its data, so both edges pass the same gates.
- The sampler common mode came from a 90 kOhm divider with 1 pF. The samplers pulled it about 45 mV low when the tank and the reference started, it recovered with about 73 ns, and the tank frequency rose by 0.9 MHz over 160 ns with it. The divider is now about 10 kOhm (93 uA).
- Scaling the second mirror by 2.25 at l=0.35 for the rescaled filter slowed its diode node, and the t3 path lost gain within the 1 ns before the pulse (code 7 / code 8 read 0.997 against 0.926). The second mirror is now l=0.25.
- The first two-stage dump follower had no capacitance on dump. The pump's 4 GHz current while tracking swung dump from -123 to +389 mV against vtune, and the PMOS steering switch conducted with ss_en low (4.6 fC a cycle). With 2 pF on dump and Miller capacitance alone it rang by 17 mV for about 64 ns. The pump tail is now switched off by ss_en, dump has 2 pF, and the 1 pF Miller capacitor has a 1.1 kOhm nulling resistor.
- After the gain increase the output devices sat at the edge of saturation at high codes (code 15 / code 8 was 1.27 at tt and 1.11 at ss). A higher NMOS cascode bias and wider cascodes brought it to 1.67 and 1.38, still short (`budget_sspd_trim`).
- `pfet_01v8` w=0.42 l=20 (the start-up pull-up) stopped ngspice with a parameter error at ss and 125 C. It is now l=15.
- A bias resistor far longer than R1 would not track it over corners, because each head adds about 221 Ohm. The bias resistor is four segments of R1's own geometry.
- Some fingered geometries stop ngspice with a fatal model-parameter error at -40 C (for example `pfet_01v8` w 5.04 l 1 nf 12, where each finger is 0.42 um). The mirrors use single-finger devices.
- Redesign for the hold-node slope: an lvt switch at the first cut's 0.9 V common mode has 13.7 kOhm um at ss and 125 C, so no practical width reaches a tracking pole well above 4 GHz. The sampler common mode was lowered to about 0.4 V, which takes an lvt PMOS input pair. A regular PMOS pair needed up to 1.22 V of gate drive at ss and -40 C and did not fit.
- The first 16 um switch dumped its channel charge onto the holds and pulled the held common mode from 0.48 V to about 0.1 V, so the PMOS pair left saturation and the gain fell to 40%. Each hold node now has a compensation device of half the switch width on the other clock.
- Driven by an inverter from refclk, the switches sampled 17 to 28 ps after the refclk edge, because the hold nodes followed the tank down the slow gate edge. Driven from refclkb directly they sampled 8 ps early against the hold nodes' lag. The switches now take refclkb through about 70 Ohm of `res_high_po`. The zero still moves from -3.5 to +4.0 ps over the corners and temperature ends (row `sspd_nominal_zero`, pending).
- An lvt pass gate in place of the resistor tracked the lag only at about 40 ps of delay, 34 ps beyond the zero. A regular-Vt switch with vcm from a divider at 0.7 of the supply sat at 0.75 V and lagged 13 ps at ss. Neither was kept.
- A PMOS source mirror of w=2 l=0.5 at 29 uA needed about 1 V of gate drive, which left its cascode no room, and the pump sank about 11 fC net a cycle at tt. The mirror is now wide (10.3/0.3).
- With mirrors at l = 1 the pump delivered 87% (tt) and 82% (ss) of its settled charge within the pulse, because the hold nodes' common mode crept with the tail for about 2 ns after the sample. The pulse now starts on the third clk2g edge and the mirrors are l = 0.5 (NMOS) and 0.3 (PMOS), which gives 99% at ss and costs input offset (see the pending list).
- With a 16 uA sink, vcm took about 40 ns to fall back from an initial condition of 0.95 V. The follower and its sink are three times wider, and vcm settles within about 10 ns from its running level and 20 ns from 0.95 V.
- The mismatch bench first divided the current change of a 2 mV differential step by 1 mV and read the pump's transconductance twice too high. It now divides by the whole step, and the input pair refers one to one as it must.
- Offset, longer mirrors (copy of the detector, not adopted yet): the NMOS mirror devices at l = 1 and the PMOS source mirror at l = 0.6, both with twice the width, gave 19.6 / 20.3 / 19.5 mV at 3 sigma at tt / ss / ff (`sspd_mismatch`, schematic), but only 77.6% settled charge at ss (`sspd`, schematic) with the gain at code 8 down to 0.69 fC/ps. In strong inversion the current error of a mirror at a fixed length does not fall with its overdrive, so only length helps, and length slows the diode nodes by its square. Not kept.
- Offset, wider input pair (copy, not adopted yet): a 60/0.35 lvt pair in place of 20/1 was meant to raise its gm/Id above the mirrors'. Its source fell close to the diode voltage, the pair left saturation, and the pump transconductance fell from 89.6 to 38.6 uS at ss (85.3 mV at 3 sigma, `sspd_mismatch`). The 0.4 V hold level leaves no room for it. Not kept.
- Zero over temperature, switches 1.5 times wider with a gate resistor 1.5 times wider (copy, not adopted yet): the lag fell to 0.46 / 2.56 ps at -40 / 125 C, but the zero moved only from 5.5 to 4.6 ps across temperature, +6.33 / +1.70 ps at tt (`sspd_hold`, schematic). Most of the move is in the turn-off point, not the lag. Not kept.
- Zero over temperature, replica follower at a quarter of its width (copy, not adopted yet), so that vcm rises less when hot: +4.53 / -0.51 ps at tt (`sspd_hold`). Each mV of vcm drift over temperature moved the spread by only about 0.04 ps, and cancelling 5.5 ps would need vcm to fall by about 80 mV when hot, which the pair's headroom does not allow. Not kept.
- Transfer, MIM hold caps (copy, not adopted yet): a 15 um MIM on each hold node with 14 um coupling caps and switches twice as wide gave 0.351 to 0.369 across corners and temperature, within -3.6% and +3.5% of its own tt value at 27 C, but 4.71 mV/ps at ss and 125 C and lags of up to 8.9 ps (`sspd_hold`). With 12 um caps and switches three times as wide the slope held at 5.6 mV/ps or more, but the spread was -3.8% to +4.0%. The transfer only flattens once the gate and junctions are a small part of the hold node, which needs a coupling cap about four times the present one and loads the tank with it. Not kept.
- Transfer, coupling cap of gate oxide (copy, not adopted yet): an `nfet_01v8` of 78/0.5 (8 fingers) with its gate on the tank and its channel on the coupled node replaces each MIM coupling cap, so the coupling and the pair's gate follow the same oxide. The gate resistor is 3.7 um wide (about 240 Ohm) to bring the zero back near 27 C. The transfer against 0.5314 reads 1.002 / 0.954 (tt), 0.983 / 0.929 (ss), 1.021 / 0.980 (ff) at -40 / 125 C, the slope 7.13 to 8.00 mV/ps and the zero +2.72 / -3.09, +3.68 / -2.80, +1.01 / -4.03 ps (`sspd_hold`, schematic). The corner term is now within about 2.3%, and what remains is temperature, with the lag growing to 5.9 ps at ss and 125 C. The detector gain at code 8 fell to 0.945 / 0.690 / 1.134 fC/ps (`sspd`), so gain times R1 against tt is 0.868 at ss and 1.008 at ff. Settling (98.8% at ss), pulse width, net charge (0.59 fC worst), leakage (6.48 pA at tt and 125 C) and offset are as before. It is the best candidate so far and has not been adopted.

## Benches

- The behavioural oscillator's phase integrator had no DC path worth the name, so the operating point put 10^25 V on it and the transient stopped at its first point. The integrating source is held off at time zero.
- An ideal switch in the behavioural sampler stopped the transient at its first point ("timestep too small"). A smooth voltage-controlled conductance replaced it.
- With the KLU solver the oscillator-stage loop stopped at 79 ns with "timestep too small" on an output-buffer node. The same deck runs with the default solver, so the loop deck does not use KLU.
- The varactor model's charge equation overflows cosh on rejected Newton steps and ngspice prints an error line while it carries on. The runner passes that one message, and every bench checks that its transient reached the stop time.
- The oscillator bench with five vtune points and the real next stages did not finish in 20 minutes at ss. It now runs three vtune points over 14 ns each.
- The detector bench set its tank and control levels to a literal 1.8 V, so at 1.71 V the gain read 0.136 fC/ps instead of 0.428. Levels now follow the supply source.

## Transistor loop at tt (row `lock_typical`)

Each attempt is the `loop` bench at tt with every block on transistors, run by `signoff sim` on the schematic. Attempts 1 and 2 used the first lock rule (the phase error within 2 ps of its final value for a number of reference cycles). From attempt 3 on, lock needs the start corrected by at least half, the last 25 reference cycles within 2 ps of their mean, less than 1 ps between the means of the first and last five of them, and 32 oscillator cycles in each.

| attempt | change | start, from the final phase | result |
|---|---|---|---|
| 1 | vtune preset for 4.001 GHz from a pump-off run, 50-cycle hold | 32 ps | inside 2 ps for the last 15 cycles only, spread 17 ps over the last 50 |
| 2 (CI run) | vtune preset for 4.000 GHz from a pump-off run, 40-cycle hold | 33 ps | inside 2 ps for the last 19 cycles, spread 7.5 ps over the last 40 |
| 3 | 1 mV kick, varactor bias ladder and gate resistors lowered, presets read 150 to 200 ns after start, closed run 0.35 us | 10.8 ps | undershoot to -16 ps, hold spread 4.2 ps, drift 3.6 ps |
| 4 | detector common-mode divider lowered to 10 kOhm | 14.3 ps | undershoot to -13 ps, hold spread 3.5 ps, drift 3.2 ps |
| 5 | reference buffer self-bias lowered to 10 kOhm | 15.9 ps | no undershoot, hold spread 1.7 ps, drift 1.6 ps |
| 6 | first sample placed 10 ps after the lock phase of attempt 5, not after the tank crossing | 9.3 ps | hold spread 1.3 ps, drift 1.04 ps |
| 7 | closed run 0.5 us | see below | see below |
| 8 | preset read with `ss_en` high and the detector's pump output on a held source, over six whole pairs of reference cycles from 40 ns after the close, closed run 0.35 us | 7.76 ps | locked, hold spread 0.75 ps, drift 0.28 ps, inside 2 ps from 0.048 us |

- Attempts 1 and 2 started the tank with 50 mV across it (about 75 mA in the coil) and read the preset 16 to 26 ns after start, while the varactor bias was still recovering (see Oscillator above). The loop then started about 1 MHz off and the error decayed with R1 C1.
- In attempt 3 the detector's common mode was still recovering from the start (see Detector and pump), which moved the free-running frequency by 0.9 MHz over 160 ns.
- In attempt 4 the reference edges were still moving by 2.6 ps a cycle when the loop closed (see Reference buffer), so the loop tracked a moving reference.
- With those fixed, the loop settles with a slow tail. From a start 9 to 16 ps off, the last 25 cycles of a 0.35 us run still drift by 1.0 to 1.6 ps, mostly from the tail, which decays with about 150 ns. A direct run of the same bench with a 0.6 us closed run, outside `signoff` and so without the simulator settings that it adds (its free-running frequency differed by 0.9 MHz), gave a drift of 0.33 ps over cycles 31 to 55 and 0.20 ps over cycles 38 to 62. The closed run is therefore 0.5 us, against the 0.35 us that the plan set to save CPU time.
- The lock vtune of attempts 6 and 7 sat 1.2 mV above the pump-off preset because the detector's tail, which `ss_en` switches on, slows the tank by about 0.3 MHz. Direct runs split it from the pulser and pump (the tail alone gave the same drift within 0.1 ps over 13 cycles, the pulser and switches alone none), and the helper path adds only 34 kHz. The loop had to integrate that error away through its slow tail. Reading the preset with the tail running removes it, and the 0.35 us run of attempt 8 locks (`signoff sim`, schematic, tt, 15.1 CPU minutes). A source on vtune in place of the held pump output moved the tank by 2.06 MHz, so it is no stand-in, and a read window that starts on a pump kick reads 0.03 to 0.05 MHz wrong, so the window holds whole pairs of cycles between kicks.
- At ss the first closed sample of the corner runs lay 22.5 ps from the final phase against the 10 ps step. The presets used the tt Kvco, and the reference delay then moved by 237 ps, close to a tank period, while the tank's phase at the close partly follows the reference through the samplers' kicks. The presets are now set by corner, Kvco is the secant of two pump-off readings, and the reference moves by less than half a tank period either way.
- With the redesigned detector the tank slows by 7.5 to 8.4 MHz when `ss_en` rises (0.3 MHz with the first detector), because the sampler's coupling loads it. The held-pump run, still aimed at 4.000 GHz with the pump off, slid 234 ps across its read window and gave no lock phase, and the closed run fell back on the fixed lock phase and started 9.3 ps (tt) and 7.1 ps (ff) from its final phase. The corner presets now hold the lock vtune, the step and the lock phase, and the guess run aims the held run at the target less the step. At tt the held run then slid 1.7 ps and the closed run started 11.2 ps from its final phase.
- At ff the operating point of the whole IP failed at every vtune tried between 0.8190 and 0.8210 V, with KLU and without it, and converged without KLU at 0.819 and 0.821 V in direct checks, so a failure is scattered rather than bounded. The loop bench now retries at 0.5 mV steps either side up to 1.5 mV and moves the reference with vtune (about 9 ps a mV by the close), so that the first sample stays where it was placed.
- With KLU the ff closed run's operating point failed at every start tried: Newton steps drove the argument of a varactor's cosh to about 2.4e5, beyond its range, through gmin stepping, source stepping and the transient operating point (cause read from direct runs of the CI deck, ngspice 45). The run went to the default solver, 20.1 CPU minutes for 0.30 us in the CI run of bca19e0 against 15.5 for 0.32 us at tt on KLU, and it set the end of the spec rows. A grid of tran operating points on that deck, vtune started 4 mV either side of the ff line in 0.2 mV steps, converged with KLU only at 3.8 and 3.4 mV below it, through source stepping. The ff line now starts vtune 3.8 mV below the filter on KLU. The offset shares out onto C1 through R1 and moved the first closed sample by 7.2 ps, so the line was moved once onto that start; the run from it locks and holds 31 cycles, 12.97 CPU minutes for the closed run (`signoff sim`, schematic, ff, beside other runs), and 15.68 in the CI run of 0d834e8 beside the other benches.
- From its preset runs the ss loop placed its first closed sample 45 ps after the tank's crossing, 31 ps from where it settles, and held only 31 cycles in 0.40 us (CI run). The ss table line now starts the reference 21 ps earlier. The run from it starts 7.8 ps from lock and holds 41 cycles in 0.40 us and 32 in 0.32 us (`signoff sim`, schematic, read again over the shorter span), so every corner now runs 0.30 to 0.32 us.
- With the stronger refclkb driver, the unit-device pump and the new reference buffer, `ss_en` slows the tank by 10.9 to 11.2 MHz, against the 7.5 to 8.4 MHz that the corner presets held. The held-pump runs of `--from-presets` were aimed with the old step, slid about 6 ps a cycle (28 to 31 ps across the read window) and gave no lock phase, so the closed runs were aimed at the old lock phases. They started 20.7 (tt), 24.9 (ss) and 24.9 ps (ff) from their final phase, with vtune 2.2, 1.5 and 1.2 mV below where it settled, and none locked in 0.40 us: 44, 39 and 41 cycles lay within 2 ps but the hold drifted 1.45, 1.18 and 2.06 ps (`signoff sim` with LOOP_FROM_PRESETS=1, schematic, 19.5, 19.4 and 22.9 CPU minutes). The drift is the slow tail of C1 charging to the lock level, and vtune itself settled 4 to 5 mV below its start in the first reference cycle.
- With KLU, the ff closed run's operating point from that preset start failed at 0, +0.5, -0.5, +1.0 and -1.0 mV and converged at +1.5 mV.
- Table lines moved onto the lock vtune and about 10 ps from the settled phase of those runs locked at ss (start 5.7 ps from a final phase of +1.4 ps, 36 cycles, 10.8 CPU minutes). At tt the settled phase of the 0.40 us run (-5.1 ps) was itself pulled by the tail, so the start lay only 4.5 ps from the final phase of +0.4 ps and corrected 0.45 of the step, against 0.5, although the hold spread 0.10 ps and drifted 0.12 ps over 38 cycles. The tt line had also missed its open frequency by 0.105 MHz (vtune moved at the tabled Kvco) and was moved once. At ff the line kept the converged start 1.2 mV below lock, and the hold drifted 1.58 ps over 33 cycles (`signoff sim`, schematic, tt and ff). The ff line then moved onto its lock vtune (0.826365 V) converged with KLU at no offset but read its first sample 1.47 ps off the table, and the bench's own move to 0.826375 V failed its operating point at no offset, so the ff line holds the first run's read.
- The ff line taken at its lock vtune started 4.6 ps from where that run settled (+1.6 ps) and corrected only 0.46 of it, so it missed the lock rule's half while holding 33 cycles with 0.42 ps of drift. Its reference and first error were moved 5.5 ps later, to start about 10 ps from the settled phase.

## Oscillator settling (row `vco_settling`)

Each attempt is one change to `spice/vco.spice` and a run of the `vco` bench (`signoff sim`, schematic) at ff and -40 C unless marked direct, which is one transient cut from that bench's deck and run with the same loads and simulator settings.

| attempt | change | frequency change from 50 to 200 ns |
|---|---|---|
| 0 (CI run) | ladder steps of about 370 Ohm, 10 kOhm gate resistors | 0.39 MHz |
| 1 (direct) | taps held by ideal sources, a diagnostic only | gates 0.13 to 0.25 mV off at 50 ns against 0.55 to 0.86 mV, so the ladder sets about 40% of the 26 ns slow mode |
| 2 | ladder steps a quarter as large (about 92 Ohm, 1.08 mA), group 3 gate resistors 5 kOhm | 0.183 MHz (0.187 MHz at a 5 ps step, direct) |
| 3 | gate resistors of groups 0 to 2 about 6.5 kOhm (direct) | 0.105 MHz, but tank Q 2.1% lower in band 7, not kept |
| 4 (kept) | attempt 2 with the group 3 gate resistors back at 10 kOhm | 0.02 to 0.21 MHz over tt, ss and ff at both temperatures, 0.186 MHz at 5 ps (direct) |

The gate bias now recovers through the 10 kOhm gate resistors with 15 to 17 ns (groups 0 to 2) and about 26 ns (group 3). Getting under 0.1 MHz needs gate resistors that cost about 2% more of tank Q, against a start-up gain that is already short at ss and 125 C (`budget_vco_startup`). A varactor network with less gate swing per unit of tuning, or a cheaper Q source to trade against, is the next candidate. The frequency is within 0.1 MHz of its final value from about 62 ns after start, which the loop's presets (read from 100 ns on) respect.

## Control logic

- The first band table in the model rose with the band code, while the oscillator's frequency falls as the code rises (band 0 at 4.338 GHz, band 7 at 3.709 GHz, `vco` bench at tt, -40 C, vtune 0.9 V). The model and the logic now follow the oscillator, and the bisection moves to a higher code while the count is at or above the target.
- Every cocotb case after the first never saw the helper enabled, because cocotb ends a case's tasks, the clock included, when the case ends. Each case now starts its own clock.
- The DR7 case first required the true bracketing band. One count of error can move the bracket by one code, and the overlapping bands exist so that such a band still locks, so the case now requires lock in a band within one code of the bracket.
- The temperature-ramp case first predicted the swing without the model's vtune dependence and expected a trim of 10 where the logic set 11. The expectation now uses the plant's vtune.

## Model

- Stepping the tail code every 5 ns in one run read the swing about 7% low, because the tail mirror's bias line takes tens of ns to recover after a code step. Each tail code now gets its own run from the start kick.
- A single C2 read at 4 MHz did not describe the varactor load, which falls from about 3.1 to 2.1 pF between 1 and 50 MHz at tt, around the loop's high pole. The load is a shunt capacitance plus a series R-C branch fitted to the AC admittance at the lock vtune.
- scipy's `expm` for every helper pulse took 27 ms a call on the loaded machine, so one acquisition took 17 s. The filter is advanced mode by mode from the RC network's eigenvalues, with the block `expm` kept as a test reference.
- A plant started in mid-run lost the divider edge before its first step, so the PFD read an 8 ns pulse every cycle. The plant now queues that edge.
- The model bench's Kvco runs stepped vtune from 0.9 V and read 30 to 40 ns later, before the varactor bias had followed (a 116 ns run was still 4 MHz below the settled curve), so Kvco at the lock point read 6% low at tt and 7% low at ss. Each run now starts from an operating point at its own vtune and lasts 6 ns, which also brought the bench from 6 to 8 CPU minutes a corner to 2.5 to 3.8. The settled Kvco raised the bandwidth at ff to 5.905 MHz, close to the 6 MHz limit.
- An 8 ps step in the detector runs moved the charges by 3 to 5% for 15% less time, and switching trim codes inside one detector run left the next cycle 3% off at code 8 and 25% off at code 15, so neither is used.
- The model bench judged bandwidth at one lock point built from the count at its mean window phase (127.70 rounded to 128 at ff, trim 9, 5.91 MHz). Three of its own eight acquisitions at ff read 127 and locked at trim 10, 6.46 MHz, because the position term stepped between count errors 0 and −1. The position terms are now 0 at reset in the logic and the model, and the bench judges the worst over every acquisition's final code and a temperature ramp in lock.
- The first ramp judged each case at the code the compressed ramp held, which lags the reread by up to a step at about 7 K a watch window. On the way back from 125 °C ff then read 7.65 MHz at 39 °C with trim 12 still held. A real ramp is slow against the watch, so each case is now judged at the code the reread gives at its temperature.
- Not fixed: the worst bandwidth over the ramp misses 6 MHz at tt (6.25 MHz at 92 °C, trim 10) and ff (6.48 MHz at 41 °C, trim 11). Going hot, the swing falls (plan, −0.1%/K) and the swing detector's trips rise about 10%, so the reread lowers the swing code by more than the swing fell and the trim rises two to three codes above the code that holds the gain. With the first pump, which sits 24% above the design crossover, that crosses 6 MHz. The pump's gain is being re-centred with the detector, and the trips need the temperature term that the swing detector notes propose.
- Not fixed: at ss the cold end of the ramp reaches trim 6, where the detector's low codes lie well under the geometric step (code 6 at 0.75 of code 8 in the model bench and code 7 at 0.79 in the detector bench, against 0.92 and 0.96 on the step), and the bandwidth falls to 3.73 MHz. The spread from ss cold to ff warm is then 1.74 to 1, wider than the 3.3 to 5.7 MHz window's 1.73, so no common gain scale holds the plan's window on this detector.
- Not fixed: on the redesigned detector the worst bandwidth misses 3 MHz at ss (2.77 MHz at −20 °C, trim 5). The ss pump gives kd·R1 per volt of swing 0.85 of tt's, and the low trim codes lie well under the geometric step (code 5 at 0.743 of code 8). The model itself needed only the hold-node start level and the pulse timing, which it now reads from the detector runs.
- Not fixed: re-centring the redesigned pump's gain cannot bring the ss cold end inside the row. The `gain` sweep (`make model-sweeps`, on `signoff sim` model runs of the redesigned detector at tt, ss and ff, model) finds no scale that holds 3 to 6 MHz at every corner. The best, 1.08 of the present gain, gives 2.99 MHz at ss and 5.96 MHz at ff, because the cases span 2.77 to 5.49 MHz (1.98 to 1). The same sweep with kd·R1 per volt of swing held at tt's value at every corner, as a pump biased to track R1 would give, reads 3.27 to 5.70 MHz. The ss pump (0.845 of tt's kd·R1) and its low trim codes are what must rise, which is a change to the pump's bias that has not been made.

## Spur and static phase error benches

- The first spur bench stepped the reference duty inside one closed run. The reference buffer biases itself from its first output, so each duty step moved the refclk rising edge by about 50 ps and kept it moving for tens of ns. Each duty now has its own closed run, and a short run of the buffer alone finds the refin duty for 45, 50 and 55% at refclk and the edge shift, which the closed run cancels.
- A reference trapezoid that started at its low level charged the buffer's coupling capacitor away from its running point, and the refclk edges drifted by about 100 ps over 50 ns. The waveform now starts at its mean.
- With one pump-off run and the oscillator bench's gain, the closed runs started about 1 MHz off and 25 ps from lock. A second pump-off run at the predicted lock vtune now gives the gain and the lock point, as in the loop bench.
- The offset bench counted reference edges, and a mismatch sample whose buffer left its DC point without an edge failed. Edges are now picked by time.
- The offset bench first aimed its runs with the typical buffer delay. At ss the refclk edge is about 75 ps later, and the first points fell beyond the crest of the sampled sine. The search now aims at zero phase until two points lie within 40 ps.
- The static phase error misses on the schematic: mean less 3 sigma is -11.8 ps at tt, -15.3 ps at ss and -13.8 ps at ff against 10 ps (20 samples at 125 C, 0.32 V, trim code 7). At ss the detector gain at code 7 is 0.63 fC/ps against 1.13 fC/ps at tt, so the same mismatch charge costs about twice the phase. Not fixed yet.
- The reference spur with the pump off is -49.4 dBc at tt (-48.1 dBc at ff), against the plan's -60 dBc budget, so the kick of the samplers, buffers and swing detector on the tank is over budget before the pump adds to it. Not fixed yet.
- The spur was first measured two cycles after `ss_en` rose, while the tank was still settling its frequency and the loop was still pulling in, so the pump's net charge added a -51 to -53 dBc ripple part. The bench now measures 8 cycles after the close and prints the phase drift across each window. At ss and ff the loop still moves by 4 to 5 ps across the window (see the pending list).
- Three-cycle windows let the swing detector's 62.5 MHz sideband (about 1.3 ps on alternate cycles) into the 125 MHz fit. Windows are four cycles long and drift is taken from pair means.
- A duty step moves the refclk rising edge for several cycles, because the buffer biases itself from its output. The closed run's refin edges are shifted by what a run of the buffer alone with the same steps shows, and the residual is printed (`edge_shift_*`).
- The spur decks wrote their stop time with six digits, so at ss ngspice stopped 0.3 ps short and the bench's stop check failed the run. The stop time now has 12 digits.
- The offset bench read its zero from the second and third reference cycles. The reference buffer's input bias dips 35 mV when the sine starts and recovers with about 17 ns, and the zero follows it: against 12-cycle runs at nominal, the second cycle is off by -0.2, +2.1 and -1.1 ps at tt, ss and ff, the fourth by at most 0.3 ps. The zero is now read from the fourth cycle alone.
- Some offset samples were read from one run whose bracket spanned 23 ps and mixed the third and fourth cycles. The zero is now taken only from a pair of runs no more than 8 ps apart, each aimed through the two points nearest zero charge and 15% past the predicted zero.
- The offset bench's shared first aim of 0.30 ns put the first run 80 ps late at ss and 82 ps early at ff, outside the sampled sine's 40 ps linear range, so that run was wasted. The first aim is now set by corner, and the second uses the low end of the corner's measured gain.
- The spur and ten_cycles benches read their presets with the pump off, so their closed runs carried the 0.3 MHz step of the detector's tail (see the transistor loop). Both now read the preset with `ss_en` high and the pump output held, as the loop bench does, and take the lock phase from a line of each cycle's pump charge against its sampled phase in that run. With this the spur at ff went from -39.43 to -41.03 dBc and its vtune ripple part from -49.7 to -64.8 dBc (`signoff sim`, schematic).
- The first held-pump spur run read its lock phase at +59.8 ps. After the close it used the pump-off runs' plain reference, whose refclk edges still drift by up to 20 ps a cycle while the buffer's self-bias settles, so the phase slid into the detector's saturated range. The preset run now uses the closed run's gridded reference, and a lock phase more than 15 ps beyond the phases read is refused.
- A line through pair means was ill-conditioned when the preset run's phase barely slid (+0.82 ps against -1.37 ps from single cycles at ss). The fit uses single cycles, with the swing detector's 2.8 ps alternation as the phase step.
- Not fixed: at ss the spur's closed run starts at +19.4 ps against a placed +0.13 ps. A 7 ps move of the reference moved the tank's crossing at 30 ns, before the close, by 17 ps with vtune equal within 0.14 mV, so the tank's start follows the reference timing. Starting the spur's reference buffer at its running bias, as ten_cycles does, is the next thing to try.
- The logic clock's divider hung on refclk directly, and its two states loaded refclk differently, so the edges alternated by ±0.51 ps from cycle to cycle (reference buffer alone, tt). The divider now takes its clock through its own two-inverter buffer (`clkbuf`), which leaves ±0.0014 ps.
- The offset bench wrote `.temp 125` at every corner and placed clk2g 250 ps after refclk, where the closed loop puts it 498 / 325 / 425 ps after at tt / ss / ff. It now runs the corner's own temperature and 125 C in both divider states, with clk2g tied to the tank, and prints the worst.
- Four offset cases at the old cost of up to five 34 ns runs a case would have taken about 30 CPU minutes a corner. Each detector run now measures two cycles in each divider state, with the reference's phase set a cycle. A reference written as a PWL every 20 ps tripled the solver's time points, because ngspice cuts its step at every PWL corner, so the PWL now steps every 200 ps.
- Starting the reference buffer's coupling node at the value that the buffer alone runs at did not stop the edges moving (31 ps over the first four cycles at tt), because the node in the detector run sits some mV away from it. The first run is now aimed through a per-corner table of that drift and each later one through the phases of the run before. The first cycle also read the tank at 92% of its swing, so the tank now rings up for 5 ns before the first edge.
- Decks run outside `signoff sim` without its ngspice init file (`ngbehavior=hsa`, no model check) drew different mismatch from the same seed, and at ss every sample stopped on a negative `Pclm` in the bias block. Runs by hand now use the init file that `signoff sim` writes.
- Writing the mean of neighbouring cycles into refin blurred the buffer's drag after the spur bench's duty step (57 ps in the first cycle, falling by a quarter a cycle), and the 55% window's edges stood 7.38 ps off their grid at tt. The offsets are now the mean of two buffer copies whose logic clock dividers start in opposite states (2.35 ps).
- On the redesigned detector the spur bench's held-pump preset slid 15 ps a cycle into the detector's saturated range, and its charge no longer fell with the phase. When `ss_en` rises, the input pairs of both samplers switch on and their gate capacitance loads the tank through the 200 fF coupling caps, which slows it by 7.6 MHz at tt and 8.7 MHz at ss, where the first detector's tail cost about 0.4 MHz. The pump-off runs are now aimed that far above the target from a per-corner step, from a per-corner lock vtune (0.945 V at tt, against 0.83 V before).
- At ss the preset run, aimed at the loop bench's -5.5 ps, sampled where the pump gives +16 to +21 fC and compresses, and the line through its cycles put the lock phase 44 ps beyond them. Aimed at +25 ps it landed at +37 to +47 ps and missed by 55 ps the other way. Each corner now has its own aim, which puts the preset's cycles within a few ps of the held pump's zero.
- The offset bench started the hold nodes at 0.9 V and vcm at 0.95 V, where the redesigned detector runs them near 0.4 and 0.35 V. Released at time zero, vcm fell back through all four measured cycles, and at ss the charge stayed at +19 to +23 fC from -1 to +12 ps with no zero. The hold nodes now start at 0.4 V and vcm is left to the operating point. The tank drive was set again for the larger sampler load (124 Ohm for 0.32 V, against 134), and the buffer-alone runs of both benches now load refclk and refclkb with the new switch gates, where they carried the first detector's clock inverters.
- Not fixed: on the redesigned detector the static phase error's nominal zero is about +7.3 ps at 27 C and +13.6 ps at 125 C at tt, and +15 ps at ss (offset bench, 0.32 V, trim code 7), where the first detector gave -1.7 to -2.8 ps. The closed spur run at tt also sat at +12.4 and +14.1 ps. The spread fell to 1.9 ps (tt) and 2.3 ps (ss), so the mean now sets the miss. The sspd bench reads +1.14 ps at 27 C with clk2g 250 ps after refclk, so the shift lies in what differs here (clock placement, the reference buffer driving the new switch load, temperature and trim code). It has not been split yet.
- ngspice cut its step at every corner of the offset bench's reference and clk2g PWL sources, which gave 45% more time points a run. They are now B sources with the same points, closed by a flat point so that the clock does not ramp on past its last pulse.
- The offset bench's edge-drift tables and typical zeros had gone stale on the redesigned detector (the first runs at tt and 125 C landed 4 to 7 ps early, at ss about 8 ps early), so many samples took second runs. The tables were fitted again from 20-sample runs, and the 125 C run is aimed from each state's zero at the corner's own temperature.
- Not fixed: the reference buffer's coupling node starts at the level of an unshifted reference, while every offset run shifts the reference by about 40 ps. The node starts about 8 mV off and recovers over about 17 ns, inside the measured cycles, so the refclk edges move about 1.5 times a cycle's shift. This makes up much of the edge-drift table and may move the zero by some tenths of a ps. Reading the start level at the run's first shift is the next thing to try.
- After the detector's sampling clock and pump and the reference buffer were redesigned, the spur bench's presets had gone stale. The tank slowed by 10.1 to 10.7 MHz when `ss_en` rose, against the tabled 7.4 to 8.3 MHz, so the preset runs ran 2.3 to 3.7 MHz slow and slid 23 to 37 ps across their read cycles. At ff the line through the compressed charges put the lock phase 55.1 ps beyond them and the bench failed. The lock vtunes, steps and aims were fitted again from these runs.
- With the step corrected, the ss preset held its phase within 1.3 ps, but at +17 to +18 ps, where the held pump gives -15 fC, and its line put the zero 17.5 ps beyond its phases, so the bench failed. The first closed sample lands 11 to 13 ps after its aim and the pump's first pulses carry the read cycles a few ps further, while the held pump's zero now sits near +1 ps at every corner. The aims are now about 15 ps below the zero.
- At ff the same aim, 15 ps below the zero, failed again (lock phase 34.8 ps beyond the phases). There the first sample lands within 2 ps of its aim, and the preset runs 2.1 MHz slow, because the second pump-off vtune comes from the loop bench's Kvco while the tank's secant there is about 478 MHz/V. Its phase fell from -12 to -39 ps, where the pump compresses. The ff aim now lies above the zero.

## Comparison and ten-cycle benches

- The first closed run of the compare bench closed the loop at 47.5 ns, while the reference buffer's input coupling still moved the refclk edges by 4 to 9 ps a cycle. The loop followed that ramp, and the phase step read 88% overshoot. The loop now closes at 95.5 ns, as in the loop bench.
- refclk alternates by about 1 ps from one cycle to the next, because the logic clock's divider loads the buffer differently in its two states. Read cycle by cycle, this gave 7% overshoot on a response with less than 1%. Phase records are averaged over neighbouring cycles and frequency is taken over two cycles, for the transistors and the model alike.
- In the ten-cycle bench at ff the operating point put vtune at 0.53 V against an initial condition of 0.83 V. The gain estimate read 1033 MHz/V, the closed runs started 3.7 MHz off and one cycle counted 33. Each preset step now starts from the vtune the run read.
- The cause at ff was the operating point, not leakage. With vtune held at 0.83 V every operating-point method failed (Newton, gmin stepping and source stepping, on a varactor node), and ngspice fell back to its transient operating point, which drops every initial condition. vtune started at 0.532 V and the tank without its kick, so the placement built on that run put the closed runs 82 to 92 ps off. Each ten-cycle run now pauses after two steps and checks vtune against its initial condition, retrying 0.3 mV higher on a miss, and the loop bench fails a run whose vtune did not start where it was set. Without the helper path the operating point at 0.83 V converges.
- The model read Kvco at ss as 281.7 MHz/V against 334.2 MHz/V from the oscillator settled for 50 ns, so its phase step settled 44% late. Its gain runs stopped at 16 ns, inside the varactor bias settling of about 30 ns. They now run to 40 ns and read the frequency from 30 ns.
- The compare bench's model read Kvco and detector gain at the model bench's own tail code (6, 7 and 4 at tt, ss and ff) while the loop ran tail 5. Its detector runs used ideal clocks with clk2g 250 ps after refclk, while the fitted divider put clk2g 2 ps before refclk at tt, where the pulser races the two and the gain is about 20% lower. The model's Kvco runs are now the bench's oscillator fit, and its detector runs take the loop's refclk ramp and clk2g timing at the lock swing and vtune.
- The first pump pulse after ss_en rises is lost, and the next ones are off by up to half, because the pump's bias starts with ss_en. The model's phase step started from a settled pump. The model now measures the first four pulses after ss_en and applies them from closing.
- The refclk edges still move by 0.1 to 1.6 ps after the compare loop closes at 95.5 ns, because of the reference buffer's input coupling, and the model did not see this. At ss it was about a quarter of the 6 ps step. The model's sampler now gets the same refclk lateness.
- ten_cycles wrote its closed-run stop with `%g` through the loop bench's deck writer, which rounded it below the bench's stop check ("stopped at 1.24e-07 s of 1.24e-07 s"). Its stops now lie on a 0.1 ns grid.
- Not fixed: at ff the ten_cycles lock phase read from cycles 2 to 7 of the held-pump run lies about 4.6 ps above the ten closed cycles' own balance point, so both offsets fall. The pump's first pulses after `ss_en` (-12 fC), which the held run absorbs and the closed run puts on the filter, are the likely cause.
- At ff the second preset run, placed on the lock phase that the first read, held its phase within 0.78 ps, so its charges gave no line of their own and the bench had no balance point. The balance point of such a run now comes from its mean charge through the first run's slope (-1.38 fC/ps).
- At ss the ten_cycles balance point came from a preset aimed by the pump-off guess run, which ran 0.9 MHz slow and slid 5.8 ps, and the second preset sat 8 to 10 ps above the balance point and extrapolated to it, so the late run did not move towards it (`sign_ok` 0). The preset now starts from per-corner tables at the lock vtune, placed on the balance point, and holds its phase within 0.3 to 2.7 ps with no second preset. At ss the balance point reads 15.02 ps and `sign_ok` is 1, with the late run moving only 0.36 ps towards it (`signoff sim`, schematic, tt/ss/ff).
- The two ten_cycles closed runs now share their start in ngspice loaded as a library and fork before the first closed edge. The library does not read the init file that `ngspice -b` reads, so it first ran without hsa compatibility and the PDK's scale, and the tt starts landed 12 ps low. The bench now issues that file's lines before it loads the netlist.
- The compare bench wrote its closed-run stop with `%g`, which rounded it up to 5 ps below the bench's stop check, so the ss and ff runs failed with "closed stopped at 1.11e-06 s of 1.11e-06 s". It now writes twelve digits. Its placement aimed at the loop bench's lock phase (−5.5 ps), while the redesigned detector's loop settles at +8.8 (tt), +16.7 (ss) and +6.3 ps (ff) in this bench, so the tt step was −5.2 ps and the ss step −0.9 ps, which fails the lock rule's correction. The bench now has its own lock phase by corner, not yet rerun at ss.
- After the detector and reference buffer were redesigned, the compare bench's loop settled at -0.57, -0.33 and +0.58 ps (tt, ss, ff) against its tabled +8.8, +16.7 and +6.3 ps, so its phase step was 18.3, 25.9 and 14.8 ps instead of 10 ps. The table now holds the new lock phases.
- The ten_cycles presets had gone stale in the same way. Every corner's first preset slid 11.8 to 14.7 ps and ran a second one. At ss the second preset, placed on the loop bench's +15 ps, held at +19.5 ps with -17 fC a cycle, and its line put the lock phase 28.8 ps beyond its phases, so the bench had no balance point and failed. The presets were taken again from the runs' second presets (tt, ff) and from that ss run placed 2.5 ps below the zero, and at tt and ss the preset then held within 0.6 and 1.4 ps with no second run.

## Benches, phase sign and saved vectors

- The oscillator bench gave its `save` line once, before the first `reset`, and a `reset` clears the save list, so every raw file held all 1384 vectors of the deck (511 MB a job at tt) where 50 were meant. The stress is now reduced in ngspice, the `save` line follows each `reset`, and only outp and outn are written (1.1 MB a job, same figures).
- The `sspd_hold` zero was read against the ideal refclk source, as the tank crossing less the edge. Read at the refclk pin in the other sign (the refclk 50% rise less the tank's falling crossing), it is -0.84 / +4.48 ps at tt, -1.06 / +4.81 ps at ss and +0.01 / +4.62 ps at ff (-40 / 125 C), so 125 C still misses ±1.5 ps by about 3 ps.
- With the reference buffer's own edges at the pins (taken from an `offset` run at tt and 125 C, 123 ps 10 to 90% against the deck's 45 ps), the `sspd_hold` zero moves from +4.48 to +14.56 ps. Most of the gap to the `offset` bench's +14.0 ps is therefore the edge rate at the switches, and 0.55 ps is the pump's own zero-charge offset.

## Model over temperature

- A detector curve taken in one transient with the tank 5 MHz below 4 GHz, so that its lag grew by 10 ps a reference cycle and every cycle was read, agreed with single-phase runs within 0.13 fC at ss and 125 °C. At ss and −40 °C it read −6.40 / −1.24 / +3.28 fC at −10 / 0 / +10 ps where single-phase runs give −7.86 / −1.73 / +4.03 fC, about 20% low in slope, because the slow and cold pump carries part of one cycle's charge into the next. The curve runs now step the phase, hold each lag for two cycles and read the second, which agrees within 0.1 fC.
- A fifth-degree polynomial through the curve missed the ss −40 °C points by 0.8 fC, because that pump saturates near ±10 fC within 20 ps and the fit cannot follow the knee. The curve is now a cubic spline through its points.
- Every code over ±40 ps at three temperatures cost about 40 s of CPU a curve at ss (7 lags held two cycles each), 12 curves and 7.7 CPU-minutes for the four expected and two further codes of the first run. Only the lock code now runs the whole span; the other codes run two lags each, one after the other in a single transient, and take the lock code's curve scaled. A code that follows another in the same transient reads its slope within 1.2% of a run of its own.
- A larger time step does not buy speed safely: at tt a curve run read a slope 5% higher with a 10 ps maximum step than with 5 ps, so the curve runs keep the detector runs' 5 ps.
- The first prediction of the codes the ramp visits took the swing detector's temperature term about 27 °C instead of the corner's, so at ss it gave codes 7 to 10 where the ramps went to 5 to 8, and two codes had to be run again. The prediction now works at the corner's temperature, and no code was run again at tt, ss or ff.
- With the measured curves but the plan's R1 term (×0.92 at −40 °C to ×1.10 at 125 °C), the worst bandwidth read 2.28 MHz at ss and 6.34 MHz at ff (runs `final_ss` and `final_ff`). The filter alone moves only ×0.975 to ×1.054 about 27 °C at tt, so R1 is now measured at the three temperatures as well (about 0.01 CPU-minutes), which gives 2.53 and 5.92 MHz.
- The swing detector's trips at three temperatures were not put into the bench: codes 0, 7 and 15 by a nine-step bisection cost 90 s of CPU at ss and 125 °C alone (0.285, 0.366 and 0.456 V), about 4.5 minutes for the three temperatures. The model keeps the plan's 10% rise from −40 to 125 °C.

## Sampling clock

- Stronger output drivers hung straight on the old split (the `p` inverter and the `q` pass gate each into a 16/40 or 20/28 um driver) put `refclk` 13 ps after `refclkb` at tt, and the skew moved from +8.6 to -18.8 ps between -40 and 125 C at ss, because the heavily loaded inverter slows when hot while the pass gate speeds up. Each side now has a pre-driver after the split (`refbuf` testbench, schematic).
- The pre-drivers without a cross-coupled pair of their own still moved the gate skew from -9.8 to +10.3 ps between -40 and 125 C at ss. A pair of half the pre-driver's size brought that to about 1 ps at ss. A 4/8 um pair on `p` and `q`, against a 10/20 um split inverter, latched at ss and -40 C and stopped both outputs.
- Cross-coupled inverters on `refclk` and `refclkb` themselves (4/8 um) moved the skew spread by less than 0.5 ps and were dropped.
- With 20 to 30 ps gate falls and the 60 um replica follower at half the supply, the nominal zero of the offset bench still moved from -0.6 to +7.6 ps over corners and temperature ends, because vcm followed the switches' threshold down when hot (110 mV from -40 to 125 C at tt) while the hold nodes' lag grew. A plain 5:1 divider for vcm moved it from -0.3 to +7.8 ps, since it took out the corner tracking as well (ss 125 C the worst). The follower now runs narrow (0.84 um), at a density where its Vgs hardly drifts (offset bench, nominal devices, schematic).
- A vmid divider of `res_generic_po` over `res_xhigh_po`, meant to give vcm a falling temperature slope, moved vmid by -80 / +80 mV at ss / ff, because the two resistor types follow different corners. It was not kept.
- A smaller gate resistor (about 50 Ohm) with a 34/68 um `refclk` driver against a 28/56 um `refclkb` driver moved the zero to +2.0 to +10.1 ps and the ss 125 C gate fall to 30.5 ps. The resistor's delay and its rise with temperature help hold the zero, and the 58 Ohm it now has was set together with the split of the `refclk` driver.
- The narrow follower puts vcm at 0.24 V at ss (0.37 V at tt), and the present pump then loses gain at ss: 0.619 fC/ps at code 8 and 1.08 times that at code 15 (`sspd` bench, ss, schematic), against 0.840 fC/ps and 1.157 with the 60 um follower (CI run of 0d834e8). At tt it reads 1.076 fC/ps against 1.082.
- The gate skew row and the nominal zero row pull apart. The smallest zero spread came with a skew that follows the sampler's own drift (4.3 to 11.2 ps with a 24/96 um `refclk` driver and 58 Ohm), while the driver splits that held the skew closer (2.3 to 8.2 ps with a 40/80 um `refclk` driver) left the zero at -0.1 to +5.5 ps.

## Detector and pump, over temperature

A DC and step cut of the pump (hold nodes driven by sources, a 4 GHz tracking swing of 0.19 V a side for 4 ns and then a held difference of ±90 mV, output held at 0.9 V) reproduced the first detector's figures before any change: 69% of the static charge within the pulse at ss, -40 C and 1.71 V (82% against a pulse 1 ns later), and gm·R1 of the input pair at 0.73 to 1.05 of tt over the corners and temperature ends. The cut is in the working folder of this change, not in the project.

- Settling, MIMs on the cascode gates: vcn and vcp were weak diodes that the cascodes' gate capacitance kicked by up to 45 mV, and they took several ns to recover. Two 0.8 pF MIMs took ss -40 C from 69 to 75%. Kept.
- Settling, source mirror bias: the PMOS source mirror sat at 0.04 to 0.08 V of drain voltage, so its gate node pd moved with a triode gm and a time constant near 2 ns at ss -40 C. A shorter vcp diode (l = 0.5 and 0.8) moved vcp the wrong way and pd fell to 0.08 V, so the mirror stopped. A longer one (l = 3.5) put the mirror in saturation and gave 84%. Kept, later eased to l = 1.5 (see the net charge bullet).
- Settling, trim pass gates: the regular-Vt gate switches of the trim banks passed the 0.75 V mirror gate with about 0.1 V of overdrive at ss -40 C, so the t3 bank's gate lagged the diode by about 1 ns. Low-Vt switches gave 104% in the cut. Kept.
- Gain over temperature, low-Vt first mirror: the input pair had 0.25 to 0.30 V across it and left saturation when hot (gm/I about 5 at ff 125 C). Low-Vt mirror devices lowered the diode by about 0.12 V and the pair's gm·R1 at ff 125 C rose from 0.73 to 0.89 of tt. Kept.
- Gain over temperature, wide-swing input cascode on vcn: the diode now sits under a cascode of the outputs' bias, so both see the same drain voltage. The mirror chain still moved from 0.633 to 0.690 (output over pair current) over corners, because the trim devices of different widths and lengths take different corner shifts of Vt in the kit model (the shift is scaled by a factor of total W and L). Kept.
- Trim by unit devices: every first-mirror device is now one repeated `nfet_01v8_lvt` of 0.42/0.5, ratioed by count. The chain held 0.731 to 0.733 and the static code ratios within 2% in the cut. Fingered devices (nf = 12 against nf = 1 of the same finger) were tried first and differed by up to 24% at ss -40 C for the same reason, so the units are separate instances.
- Gain over temperature, compression: at ±10 ps the holds differ by about ±90 mV, and the pair at 20/1 compressed that secant by 2.5% at tt and 5.8% at ss -40 C. The pair keeps its gate area at a lower W/L (14/1.4, then 12/1.7 with the diode at 26 units to hold the gain), which left gm·R1 at ss -40 C at 0.976 of tt in the cut.
- Code ratios, ringing source mirror: the first bench run of the unit mirror (`signoff sim` of the `sspd` bench at tt and at ss -40 C) gave code 0 at +5.5% of the geometric law at tt and -5.9% at ss -40 C. The wide-swing source mirror now in saturation rang through pd and p3m with about 1.5 ns period, and the window caught different phases of it at different codes. Shorter NMOS cascodes (l = 0.15 and 0.25) did not change it. PMOS cascodes of 8/0.15 did (code 0 within 99 to 101% of its static charge in the cut). Kept at 9/0.2 (see below).
- Net charge, short PMOS cascodes: with 8/0.15 PMOS cascodes and vcp from the l = 3.5 diode, the net charge at vtune 1.3 V read -1.17 fC at tt and -2.26 fC at ff 125 C (`sspd` bench), because the source side left saturation. A longer output cascode alone (12/0.5) gave 1.5 to 2.2 fC of fixed net charge from the two cascodes' Vgs. Both cascodes at 9/0.2 with vcp from an l = 1.5 diode keep the cut's static net current within 0.3 fC a cycle and the ringing small.
- Pair size and the hold nodes: the 12/1.7 pair runs in stronger inversion than the 20/1 pair, so its gate took more of the hold node. The tank-to-hold transfer at tt and 27 C fell to 0.509 against 0.531 and the nominal zero moved from +0.54 to +1.89 ps (`sspd_hold`). A 10/1.7 pair gives 0.528 and +1.59 ps, and an 8/1.7 pair 0.555 and +1.11 ps. The 10/1.7 pair is kept. Its gain at code 8 is 1.040 fC/ps at tt against 1.082 for the first detector.
- Static charge against the pulse, wider steering switches: the pump's inner nodes had settled before the pulse at ss 125 C and ff -40 C, while the pulse carried 106.5% and 96.0% of the static charge, and the output node sat 45 to 130 mV from vtune through the steering switches. Steering switches three times wider gave 108.3% and 94.3% with the net charge at 1.8 to 2.5 fC a cycle (`sspd` bench at tt, ss and ff). Not kept.
- Code 15 at ss -40 C, wider source mirror: a 20/0.3 source mirror raised the static ratio of code 15 at ss -40 C from 1.664 to 1.676 in the DC cut, but code 0 then reached only 95.6% of its static charge. Not kept.
- Where it stands (`sspd` and `sspd_mismatch` benches, schematic, with the sampler and vcm of the first detector, every corner at -40 C, its own temperature and 125 C). Settling is 98.5 to 106.3% of the static charge except 96.0% at ff -40 C. Gain times R1 is 0.974 to 1.018 of tt except 0.962 at ss -40 C, 1.047 at ss 125 C and 0.966 at ff -40 C. The worst code error is 1.6 to 2.7% except 5.20% at ss -40 C and 3.54% at ss 125 C (code 15 in both). The offset is 46.5 to 58.7 mV at 3 sigma against 15 mV, up from 38.3 mV, because the source mirror now refers at about 2.2. Net charge (0.46 to 0.74 fC), pulse width and leakage hold.
