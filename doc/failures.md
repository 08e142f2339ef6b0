# Design failures

Each entry is a failure met while the blocks and benches were brought up, with its cause and the fix. Figures are from the schematic at tt unless stated.

## Oscillator

- The first coil (0.95 nH a side) gave 0.81 V of swing at 3 mA. The tank resistance was twice the hand estimate. The inductance was cut to about a third and the capacitance raised to match.
- Long or wide varactor cells have a Q of only 3 to 8 in the transition region in the kit model. Short cells (w 3, l 0.15) repeated with the kit multiplier `vm` are used instead.
- A 60 um pair gave a start-up gain of 2.1 with q 10. The pair was widened to 150 um.
- A fixed initial condition of 1.82/1.78 V at a 1.89 V supply kicked the tank to 3.8 V and gave a false stress figure. The initial condition now follows vdd, and stress is taken over the settled window only.
- With the pair body on vss, drain to body reached about 2.3 V at the swing peak. The body is tied to the tail, which needs an isolated p-well in layout.
- After start the varactor gates sat a few mV below their ladder taps (rectification as the swing grew) and recovered through 50 kOhm gate resistors from a ladder of 10 kOhm steps. That took about 1 us, and the free-running frequency fell by about 2 MHz over the first 300 ns, so any preset read early was wrong. The ladder steps are now about 370 Ohm with 2 pF on each used tap, and the gate resistors 10 kOhm. With its loads and the filter the oscillator then settles to within about 0.1 MHz by 100 ns (tt).

## Output buffer

- Three inverters after the CML stage swung only 0.69 to 1.83 V at 4 GHz. A fourth stage and a wider first inverter fixed it.
- The duty was 44.8% with a P/N ratio of 2 and 55.3% with 2.5. Weak cross-coupled inverters were added after stages 2 and 3, and the third stage trimmed. Stronger cross-coupling (half the forward stage) latches, so it must stay weak.
- A 1/1 um bias diode sat at 1.29 V and left the tail device near triode. Unit fingers of 2/0.5 um bring it to 0.95 V.

## Reference buffer

- The self-bias resistor of the first stage (50 kOhm) and the 4 pF coupling settled with about 80 ns after the sine started. The reference edges moved by about 90 ps in all and by 2.6 ps a cycle when the loop closed at 98 ns, which the loop had to track. The resistor is now about 10 kOhm and the edges are within 0.5 ps of their final place by 100 ns, for 8% less slope at the first stage (added jitter estimate 0.29 to 0.31 ps).

## Dividers and PFD

- The first TSPC sizing stopped dividing above 4 GHz because the output node could not rise before the evaluate node precharged. The core was widened and its nfets moved to low Vt.
- With the real load the divider stopped at 6.5 GHz, then at 7.5 GHz on qb's low level. The q buffer, the qb pass gate and the qb inverter were widened. It now divides up to 8.0 GHz at tt.
- A reset path of `nand2_1` and two inverters gave a 276 ps reset pulse and 309 ps up/dn pulses at zero phase error. The flip-flop's own reset-to-output delay (about 170 ps) holds the reset long enough, so the inverters were removed (232 ps).

## Helper pump and swing detector

- Switching the pump's mirror sources kicked the PMOS bias line and gave only 0.25 mA. The drains are switched instead.
- The dn pump kicked the shared bias line and moved the `slip` threshold by 90 ps. The sink mirror's gate is fed through an RC filter.
- Minimum-length PMOS switches leaked 2.4 nA with the pump off. L is now 0.3 um for the PMOS and 0.18 um for the NMOS switches (11 pA).
- The swing comparator never decided at low codes because its inputs sat near 0.55 V. The detector bias was raised to 1.38 V.
- Comparator kickback moved the threshold node by up to 5.7 mV. A 100 fF capacitor holds the node, so the logic must wait two clock cycles after changing the threshold code.

## Reference buffer and bias

- The first reference buffer (2 pF coupling, n 24 / p 48 um first stage) gave an estimated 0.39 ps of added jitter. The first stage was doubled and the coupling raised to 4 pF (0.29 ps).
- The bench's loads first shared the buffer's supply and inflated its current. They now have their own supply.

## Detector and pump

- A PMOS input pair needed 1.24 V of gate drive and left no headroom. The pair is NMOS with the hold nodes at 0.95 V and an lvt sampling switch.
- The bias start-up device had the wrong polarity and held the bias in a wrong state. It now senses the NMOS gate.
- PMOS trim switches could not pass the 0.6 V mirror gates, so the trim did nothing. They are NMOS.
- Mirrors 2 um long took about 2 ns to settle, which left the gain a third low inside the 1 ns pulse. They are 0.25 to 0.35 um long, which costs input offset (see the pending list).
- The pulse was 1.7% short because its falling edge passed one more inverter. The last flip-flop takes qb3 as its data, so both edges pass the same gates.
- The sampler common mode came from a 90 kOhm divider with 1 pF. The samplers pulled it about 45 mV low when the tank and the reference started, it recovered with about 73 ns, and the tank frequency rose by 0.9 MHz over 160 ns with it. The divider is now about 10 kOhm (93 uA).
- Some fingered geometries stop ngspice with a fatal model-parameter error at -40 C (for example `pfet_01v8` w 5.04 l 1 nf 12, where each finger is 0.42 um). The mirrors use single-finger devices.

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

- Attempts 1 and 2 started the tank with 50 mV across it (about 75 mA in the coil) and read the preset 16 to 26 ns after start, while the varactor bias was still recovering (see Oscillator above). The loop then started about 1 MHz off and the error decayed with R1 C1.
- In attempt 3 the detector's common mode was still recovering from the start (see Detector and pump), which moved the free-running frequency by 0.9 MHz over 160 ns.
- In attempt 4 the reference edges were still moving by 2.6 ps a cycle when the loop closed (see Reference buffer), so the loop tracked a moving reference.
- With those fixed, the loop settles with a slow tail. From a start 9 to 16 ps off, the last 25 cycles of a 0.35 us run still drift by 1.0 to 1.6 ps, mostly from the tail, which decays with about 150 ns. A direct run of the same bench with a 0.6 us closed run, outside `signoff` and so without the simulator settings that it adds (its free-running frequency differed by 0.9 MHz), gave a drift of 0.33 ps over cycles 31 to 55 and 0.20 ps over cycles 38 to 62. The closed run is therefore 0.5 us, against the 0.35 us that the plan set to save CPU time.
