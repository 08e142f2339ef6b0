# Sampled loop model

The model (`model/`) steps the loop once a reference cycle (8 ns). At the reference edge the sampler takes the differential tank voltage 2A sin(φ). The pump turns it into a charge, delivered as a current pulse of 1 ns that starts 2 ns after the sample. The filter is advanced exactly over the pulse and over the rest of the cycle, and the oscillator integrates Kvco(band, vtune) over the cycle. The same step runs the helper path: the divider edges, the PFD with its dead zone, the `fired` and `slip` flags and the helper pump. The control logic's sequence runs beside it at the logic rate (`model/sequencer.py`), so one model gives lock from reset, and the linearised loop at the locked point gives bandwidth and peaking.

Every parameter but the few plan values named below comes from block simulations at the corner, made by the model bench in the same run. Nothing is carried from one corner or one run to another.

## Plant

| part | how it is modelled |
|---|---|
| oscillator | frequency at the preset (0.9 V) for each band, Kvco at the preset in the locking band scaled to the other bands by f³, and a piecewise-linear Kvco shape over vtune from five runs in the locking band |
| swing | single-ended peak for each tail code at the preset, times a swing shape over vtune from the same five runs |
| detector and pump | charge −kd(trim)·(A/A₀)·sin(2πf₀τ)/(2πf₀) for a tank lead τ, with kd measured at trim code 8, the lock code and code 15 at the lock swing A₀ and lock vtune; other codes use the geometric step between codes 8 and 15. For the first four samples after `ss_en` rises, the charge is g·Q + q with a gain g and an extra charge q measured for each of those samples |
| reference | the sampler takes the tank at the reference edge; a late edge (`reference_delay_s`, used by the compare bench) moves the sample and the recorded error by the same time |
| filter | R1 with C1, and C2 on vtune, plus one series R-C branch for the varactor gates behind their bias resistors; advanced by the matrix exponential of the RC network, taken mode by mode |
| phase | Kvco is taken at the vtune of the cycle's start, and the tank phase advances by f·T + Kvco·∫(vtune − vtune₀)dt, with the integral carried as a filter state |
| divider and helper | divider edges where the tank phase crosses multiples of 32, delayed by the divider chain; a three-state PFD; the helper pump current once a net pulse is longer than the dead zone; `fired` beyond dead zone plus margin, `slip` beyond its threshold, all four from the helper run |
| preset | the preset divider, about 300 Ω to 0.9 V on vtune |

The helper run gives one pump current, dead zone and `fired` threshold for both directions, the mean of up and dn, because the model's pump is symmetric. The bench prints the up and dn figures as well. Note that the model's helper charge, current × (net width − dead zone), is smaller than the transistor pump's. The dead zone is the first net width that moves 10 fC, while the charge at long pulses extrapolates to zero near half that width, so the model's pump delivers about 150 fC less per event at tt.

The divider delay (0.6 ns, 1.06 ps/K) and the temperature drift of frequency (−40 ppm/K) and swing (−0.1%/K) are the plan's values, not simulated here. The bench prints the divider delay as `plan_divider_delay_ps`.

The vtune load is not a single capacitance. At tt it falls from about 3 pF below 1 MHz to about 2 pF above 50 MHz, because each varactor gate sits behind a 10 kΩ bias resistor. The bench fits a shunt capacitance and one series R-C branch to the load's admittance from 10 kHz to 100 MHz, and the fit must hold within 5%.

## Block runs

The model bench (`bench/model.py`) runs these at its corner, one ngspice at a time.

| run | what it gives |
|---|---|
| eight oscillator runs, one a band, tail code 5, vtune 0.9 V through 1 kΩ with the filter on vtune | frequency at the preset for each band |
| seven oscillator runs in the locking band, one for each other tail code (code 5 is the band run) | swing for each tail code |
| four oscillator runs in the locking band at the chosen tail code, vtune 0.58, 0.74, 1.06 and 1.22 V, with the tail run at 0.9 V as the fifth point | Kvco and its shape, swing shape, and the band offset of the chosen tail code |
| four to six detector runs (the detector bench's tank and clocks, tank at the lock swing, vtune held at the lock vtune) at ±10 ps, trim codes 8, 15 and the lock code | kd by code, trim step and the zero-charge offset |
| two detector runs at the lock code, ±10 ps about its zero-charge phase, with `ss_en` rising 2.7 ns before a reference edge, read over the five cycles from that edge | gain and extra charge of the first four pulses against the fifth |
| one AC run of the filter alone and of the filter with the oscillator, detector, helper pump and wiring on vtune | R1, C1, C2 and the vtune load |
| one helper pump run (`helpcp` with its 50 µA bias, vtune held at 0.9 V, PFD pulses through 100 Ω, flags into the logic's inverters): four transients at 1000 and 1500 ps net width, then bisection to 5 ps on the net width, up and dn | pump current up and dn, dead zone (first net width that moves 10 fC), `fired` and `slip` thresholds (flag above half supply) |

Every oscillator run has the oscillator's real loads (both CML buffers, the divider, the detector, the swing detector and the ADC sampler). It lasts 6 ns at the 5 ps step and is read from 4 to 6 ns. The tank starts from 1 mV each side in the operating point, and a 0.6 pC triangular charge pulse (20 ps) into `vcop` then brings it near its swing within a few cycles. A larger `.ic` kick is avoided because the operating point then drives a large current through the coil. Each run takes its own operating point at its own vtune, because a vtune step takes the varactor gate bias over 100 ns to follow. A run read 30 to 40 ns after a step from 0.9 V to 1.22 V was 13 MHz low and was still 4 MHz low after 116 ns (tt), so the earlier Kvco runs, which stepped vtune from 0.9 V, read Kvco about 6% low at tt and 7% low at ss. The bench stops if a run did not start from its kick and its vtune, since ngspice drops every `.ic` when it falls back to a transient operating point. A setting shared by two groups of runs is simulated once. At tt the bench also calls the jitter estimate (`model/noise.py`). The helper run takes about 15 s, and the detector runs grow from four to six when the lock code is not 8. The bench prints the CPU time of each deck (`cpu_bands_min` and so on).

The detector's gain depends on where `clk2g` lands against the refclk edge and on the refclk ramp. The model bench's detector runs keep the detector bench's clocks (40 ps ramps through 100 Ω, `clk2g` rising 250 ps after refclk). The compare bench gives them the ramp and `clk2g` timing of its own loop instead (see the compare notes). At tt, code 8, the tail-5 swing and vtune 0.825 V, a single detector run pair gave 1.23 fC/ps with `clk2g` 250 ps after refclk, 1.27 fC/ps at 307 ps and 0.98 fC/ps with `clk2g` 19 ps before refclk (direct ngspice runs of the model's detector deck with the sign-off `.spiceinit`). In a chip the divider's start state decides which of two such positions a tank at lock gives.

The first pump pulse after `ss_en` rises is lost at every corner, because the pump's bias starts with `ss_en`. In the compare bench's detector runs at tt the gains of the first four pulses were 0.01, 0.86, 0.79 and 0.98 of the fifth, and the second pulse carried about −11 fC of extra charge.

Note that the swing must be read from a fresh start for each tail code. A run that stepped the code every 5 ns read it about 7% low, because after a code step the tail mirror's bias line takes tens of ns to recover.

## Lock point and trim

The lock point is the one the sequence reaches: the band whose frequency at the preset is closest to 4.000 GHz, the largest tail code whose swing at the preset is at or below threshold 8, and the swing reading taken at the lock vtune, as the in-lock reread leaves it. The trim code is the logic's sum of register terms,

trim = 8 + swing term(reading) + band term(band) + position term(count − 128),

with the reset values in `model/trim.py`, which the logic's registers share. The position terms are +2, +1, +1, 0, −1, −1, −1 for count errors −3 to +3. The measured Kvco falls as vtune rises (at tt from 1.12 of its preset value at 0.67 V to 0.90 at 1.14 V), so a band whose count is below the target locks high on its curve at low Kvco and gets more detector gain, and one above the target gets less. Bandwidth and peaking are those of the closed loop from a phase disturbance at the detector input to the tank phase, evaluated at the sample instants.

## Lock time

Lock time is the time from reset until the sequence has declared lock and the tank phase stays within ±2 ps of its final value. The bench runs eight acquisitions from different tank start phases and divider states and prints the longest.

## Results

The figures below come from the model with parameters from the schematic blocks (`signoff sim signoff/rastank.toml model --corner C`, with the present position terms and the helper run, on `spice/sspd.spice`, `spice/lpf.spice` and `spice/helpcp.spice` as of 22:03, 21:10 and 21:44 UTC). Jitter is an estimate and is run at tt only.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth (MHz) | 4.28 | 3.93 | 5.03 | 3 to 6 |
| peaking (dB) | 0.65 | 0.53 | 0.76 | 1.5 |
| lock from reset, longest of 8 starts (µs) | 8.13 | 9.27 | 8.40 | 12 |
| lock from reset, shortest of 8 starts (µs) | 6.96 | 7.81 | 6.97 | |
| relocks and restarts in those runs | 0 | 0 | 0 | |
| integrated jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.171 | | | 1.5 |

| parameter | tt | ss | ff |
|---|---|---|---|
| locking band, its frequency at 0.9 V (GHz) | 3, 4.029 | 3, 3.981 | 4, 3.991 |
| Kvco at 0.9 V in that band (MHz/V) | 304 | 282 | 342 |
| Kvco shape over the lock band's runs (min, max) | 0.90, 1.12 | 0.79, 1.06 | 0.86, 1.01 |
| tail code, swing at 0.9 V (V) | 6, 0.363 | 7, 0.335 | 4, 0.336 |
| kd at trim 8 (fC/ps at that swing) | 1.347 | 0.983 | 1.370 |
| kd at the lock code (fC/ps) | 1.210 (code 7) | 1.043 (code 9) | 1.526 (code 9) |
| kd code 15 / code 8 | 1.67 | 1.38 | 1.84 |
| zero-charge offset at the lock code (ps) | −2.1 | −8.0 | +2.5 |
| R1 (kΩ), C1 (pF), C2 MIM (pF) | 1.775, 269.7, 0.407 | 2.110, 301.3, 0.460 | 1.491, 239.5, 0.357 |
| vtune load: shunt (pF), branch (kΩ, pF), read at vtune (V) | 2.15; 28.1, 0.95; 0.81 | 1.69; 87.1, 0.33; 0.97 | 2.37; 16.5, 1.45; 0.93 |
| lock point: count error, trim code, vtune (V), swing (V) | +1, 7, 0.807, 0.352 | −1, 9, 0.968, 0.344 | 0, 9, 0.927, 0.339 |
| helper pump current up, dn at vtune 0.9 V (µA) | 1011, 989 | 985, 929 | 1031, 1061 |
| helper dead zone up, dn (ps) | 307.5, 272.5 | 387.5, 342.5 | 242.5, 217.5 |
| `fired` threshold up, dn (ps) | 457.5, 452.5 | 562.5, 552.5 | 377.5, 377.5 |
| `slip` threshold, up (ps) | 1257.5 | 1522.5 | 1037.5 |
| in the model: pump (µA), dead zone (ps), `fired` margin (ps), `slip` (ps) | 1000, 290, 165, 1257.5 | 957, 365, 192.5, 1522.5 | 1046, 230, 147.5, 1037.5 |
| CPU time of the bench (min) | 6.4 | 4.7 | 5.2 |

The table above predates the detector runs at the lock swing and vtune and the enable profile. With them, the model bench at tt (03:24 UTC, `signoff sim build/dev/agree.toml model --corner tt -j 1`, schematic) gave a bandwidth of 4.89 MHz, 0.59 dB of peaking, lock from reset in 8.26 µs (longest of 8 starts, shortest 6.95 µs) and 0.176 ps of jitter (estimate), with kd 1.331 fC/ps at code 8 and 1.199 fC/ps at the lock code 7. Its ngspice runs took 7.55 CPU minutes against the plan's 4: Kvco 2.11, bands 1.07, tails 1.09, detector 0.60 and 0.36 (enable), helper 0.22, filter 0.02, and the jitter runs the rest.

With the oscillator runs started as above, the model bench (`signoff sim build/dev/modelcpu.toml model --corner tt -j 1`, and the same at ss and ff, schematic) gave the figures below. At ss the lock swing (0.3413 V) fell 0.06% below the threshold of swing code 6, where the earlier run read 0.3421 V, so the swing term raised the lock trim from 9 to 10. That step and the higher Kvco together moved the ss bandwidth by 14%.

| figure | tt | ss | ff |
|---|---|---|---|
| Kvco of the locking band at the preset (MHz/V) | 365.4 | 339.9 | 401.3 |
| lock trim code, kd at the lock code (fC/ps) | 7, 1.198 | 10, 1.125 | 9, 1.520 |
| bandwidth (MHz) | 5.10 | 5.29 | 5.91 |
| peaking (dB) | 0.58 | 0.42 | 0.68 |
| lock from reset, longest of 8 starts (µs) | 8.35 | 8.99 | 8.69 |
| jitter, estimate (ps) | 0.178 | | |
| CPU time of the ngspice runs (min) | 3.78 | 2.47 | 2.97 |

The jitter estimate by source at tt, from the earlier run with the first position terms (total 0.180 ps), was 0.128 ps for the reference buffer, 0.107 ps for the detector and pump, 0.047 ps for the filter resistor, 0.037 ps for the oscillator and 0.034 ps for the output buffer.

At ss the tail search ends at its highest code (7) with a swing of 0.335 V, inside the 0.32 to 0.40 V window but with no code left above it.

## Sweeps

`python3 -m model.sweeps NAME` runs one design review sweep (`all` runs every one). They do not simulate anything themselves.

The ss, tt and ff points are built from hand copies of the bench figures (in `model/sweeps.py`, rebuilt with the bench's own reductions). The copies come from the earlier bench runs with the first position terms. Their block figures are those of the runs above, but they hold the kd of the earlier lock codes, so at tt and ss the present lock code (7 and 9) takes the geometric step. The points then give 4.44, 3.88 and 5.03 MHz with 0.64, 0.53 and 0.76 dB of peaking, against the bench's 4.28, 3.93 and 5.03 MHz.

| sweep | what it varies | result |
|---|---|---|
| `dr1` | gain at the trim window ends (±20%), R1 ×0.9 and ×1.1 for process with ×0.92 at −40 °C and ×1.10 at 125 °C, MIM ±11.5% on C1 and on the MIM part of C2, at the tt point | bandwidth 3.50 to 5.47 MHz, peaking at most 0.98 dB (met) |
| `dr2` | swing at the lock position, threshold error ±4%, band, lock vtune 0.5 to 1.3 V, band choice off by ±1 count, at ss, tt and ff | kd·R1·Kvco after trim is 0.83 to 0.94 (ss), 0.89 to 1.19 (tt) and 0.85 to 1.18 (ff) of the tt design product, inside the ±20% residual budget. Bandwidth stays 3.67 to 5.51 MHz and peaking at most 0.92 dB (met) |
| `dr4` | helper released with −3.1 to +3.1 MHz residual and −120 to +120 ps phase, ss point, sub-sampling loop alone | at most one cycle slip and no `slip` flag; settling within ±2 ps takes up to 1.98 µs against the 1.3 µs handoff budget (missed); lock from reset at ss 7.85 µs (met) |
| `dr5` | divider delay over one oscillator period in 25 ps steps, dead zone 200 and 400 ps, ss and ff; then the temperature ramp | no relock or restart in 40 acquisitions, lock 6.98 to 9.22 µs (met) |
| `ramp` | −40 to 125 °C and back over 300 µs in lock, tt point, with the plan's drifts of frequency (−40 ppm/K), swing (−0.1%/K) and divider delay (1.06 ps/K) | no relock and no slip; the trim follows the swing reread from code 7 to 10 going hot and 7 to 6 going cold (met) |
| `dr7` | band curves shifted by −60 to +60 MHz, four window phases and ±1 count at the bracket, ss and ff | the kept band locks at vtune 0.63 to 1.40 V at ss and 0.64 to 1.32 V at ff, beyond the 1.3 V top of the lock range in some cases (missed) |
| `helper` | divider state at power-up (8 phases) and vtune at power-up (0, 0.9 and 1.6 V), ss, tt and ff | lock 7.47 to 9.80 µs, no relock or restart (met) |

The sweeps ran with `python3 -m model.sweeps all` and the present position terms. The corner points carry no helper figures, so every sweep uses the plan's helper values (0.5 mA, dead zone 300 ps, `fired` margin 150 ps, `slip` 1.3 ns) rather than the helper run's.

DR2 was missed at the low end (0.71 of the design product at ff) with the first position terms, which were set for a Kvco that peaks mid-range. The present terms bring it inside ±20%, with the tt high end at 1.19 close to the limit. The tt point still uses the geometric step for trim code 7, while the tt bench run above measured code 7 at 1.210 fC/ps, 3.4% below that step.

The misses are these:
- DR4: a 3.1 MHz residual leaves a tail that takes about 2 µs (1.98 µs) to come within ±2 ps, 0.7 µs over the plan's handoff line. Lock from reset still holds 12 µs at every corner.
- DR7: at ss the kept band can need up to 1.40 V of vtune when the target lies near a band edge and the count is off by one, where the plan expects the lock to stay within 0.5 to 1.3 V.

Codes other than 8, 15 and the lock code use the geometric step fitted between 8 and 15. The detector bench shows the low codes further down (code 0 at 0.445 of code 8 at tt, against 0.56 on a geometric step), so the sweeps overstate the gain at trim codes below 8.
