# Sampled loop model

The model (`model/`) steps the loop once a reference cycle (8 ns). At the reference edge the sampler takes the differential tank voltage 2A sin(φ). The pump turns it into a charge, delivered as a current pulse of 1 ns that starts 2 ns after the sample. The filter is advanced exactly over the pulse and over the rest of the cycle, and the oscillator integrates Kvco(band, vtune) over the cycle. The same step runs the helper path: the divider edges, the PFD with its dead zone, the `fired` and `slip` flags and the helper pump. The control logic's sequence runs beside it at the logic rate (`model/sequencer.py`), so one model gives lock from reset, and the linearised loop at the locked point gives bandwidth and peaking.

Every parameter comes from block simulations at the corner, made by the model bench in the same run. Nothing is carried from one corner or one run to another.

## Plant

| part | how it is modelled |
|---|---|
| oscillator | frequency at the preset (0.9 V) for each band, Kvco at the preset in the locking band scaled to the other bands by f³, and a piecewise-linear Kvco shape over vtune from five runs in the locking band |
| swing | single-ended peak for each tail code at the preset, times a swing shape over vtune from the same five runs |
| detector and pump | charge −kd(trim)·(A/A₀)·sin(2πf₀τ)/(2πf₀) for a tank lead τ, with kd measured at trim code 8, the lock code and code 15 at swing A₀; other codes use the geometric step between codes 8 and 15 |
| filter | R1 with C1, and C2 on vtune, plus one series R-C branch for the varactor gates behind their bias resistors; advanced by the matrix exponential of the RC network, taken mode by mode |
| phase | Kvco is taken at the vtune of the cycle's start, and the tank phase advances by f·T + Kvco·∫(vtune − vtune₀)dt, with the integral carried as a filter state |
| divider and helper | divider edges where the tank phase crosses multiples of 32, delayed by the divider chain; a three-state PFD; pump current ±0.5 mA once a pulse is longer than the dead zone; `fired` beyond dead zone plus margin, `slip` beyond 1.3 ns |
| preset | the preset divider, about 300 Ω to 0.9 V on vtune |

The helper's dead zone (300 ps), `fired` margin (150 ps), `slip` threshold (1.3 ns), pump current (0.5 mA), divider delay (0.6 ns, 1.06 ps/K) and the temperature drift of frequency (−40 ppm/K) and swing (−0.1%/K) are the plan's values, not simulated here. The bench prints the first four as `plan_*` figures.

The vtune load is not a single capacitance. At tt it falls from about 3 pF below 1 MHz to about 2 pF above 50 MHz, because each varactor gate sits behind a 10 kΩ bias resistor. The bench fits a shunt capacitance and one series R-C branch to the load's admittance from 10 kHz to 100 MHz, and the fit must hold within 5%.

## Block runs

The model bench (`bench/model.py`) runs these at its corner, one ngspice at a time.

| run | what it gives |
|---|---|
| eight oscillator runs, one a band, 13 ns from a 1 mV kick, tail code 5, vtune 0.9 V through 1 kΩ with the filter on vtune | frequency at the preset for each band |
| eight oscillator runs in the locking band, one a tail code, 13 ns each | swing for each tail code |
| five oscillator runs in the locking band at the chosen tail code, 16 ns each, vtune from 0.59 to 1.22 V | Kvco and its shape, swing shape, and the band offset of the chosen tail code |
| four to six detector runs (the detector bench's tank and clocks, tank at the measured swing) at ±10 ps, trim codes 8, 15 and the lock code | kd by code, trim step and the zero-charge offset |
| one AC run of the filter alone and of the filter with the oscillator, detector, helper pump and wiring on vtune | R1, C1, C2 and the vtune load |

Every oscillator run has the oscillator's real loads (both CML buffers, the divider, the detector, the swing detector and the ADC sampler). The runs cost 3.7 CPU minutes at ss and 4.9 at ff. At tt the bench also calls the jitter estimate (`model/noise.py`), and the whole bench took 5.8 CPU minutes.

Note that the swing must be read from a fresh start for each tail code. A run that stepped the code every 5 ns read it about 7% low, because after a code step the tail mirror's bias line takes tens of ns to recover.

## Lock point and trim

The lock point is the one the sequence reaches: the band whose frequency at the preset is closest to 4.000 GHz, the largest tail code whose swing at the preset is at or below threshold 8, and the swing reading taken at the lock vtune, as the in-lock reread leaves it. The trim code is the logic's sum of register terms,

trim = 8 + swing term(reading) + band term(band) + position term(count − 128),

with the reset values in `model/trim.py`, which the logic's registers share. Bandwidth and peaking are those of the closed loop from a phase disturbance at the detector input to the tank phase, evaluated at the sample instants.

## Lock time

Lock time is the time from reset until the sequence has declared lock and the tank phase stays within ±2 ps of its final value. The bench runs eight acquisitions from different tank start phases and divider states and prints the longest.

## Results

The figures below come from the model with parameters from the schematic blocks (`signoff sim build/dev/model.toml model --corner C`, with `spice/sspd.spice` and `spice/lpf.spice` as of 22:03 and 21:10 UTC). Jitter is an estimate.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth (MHz) | 4.80 | 3.69 | 5.03 | 3 to 6 |
| peaking (dB) | 0.60 | 0.55 | 0.76 | 1.5 |
| lock from reset, longest of 8 starts (µs) | 9.74 | 9.21 | 8.65 | 12 |
| lock from reset, shortest of 8 starts (µs) | 7.12 | 7.11 | 7.18 | |
| relocks and restarts in those runs | 0 | 0 | 0 | |
| integrated jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.180 | | | 1.5 |

| parameter | tt | ss | ff |
|---|---|---|---|
| locking band, its frequency at 0.9 V (GHz) | 3, 4.029 | 3, 3.981 | 4, 3.991 |
| Kvco at 0.9 V in that band (MHz/V) | 304 | 282 | 342 |
| Kvco shape over the lock band's runs (min, max) | 0.90, 1.12 | 0.79, 1.06 | 0.86, 1.01 |
| tail code, swing at 0.9 V (V) | 6, 0.363 | 7, 0.335 | 4, 0.336 |
| kd at trim 8 (fC/ps at that swing) | 1.347 | 0.983 | 1.370 |
| kd code 15 / code 8 | 1.67 | 1.38 | 1.84 |
| zero-charge offset (ps) | −2.3 | −8.0 | +2.5 |
| R1 (kΩ), C1 (pF), C2 MIM (pF) | 1.775, 269.7, 0.407 | 2.110, 301.3, 0.460 | 1.491, 239.5, 0.357 |
| vtune load: shunt (pF), branch (kΩ, pF), read at vtune (V) | 2.15; 28.1, 0.95; 0.81 | 1.69; 87.1, 0.33; 0.97 | 2.37; 16.5, 1.45; 0.93 |
| lock point: trim code, vtune (V), swing (V) | 8, 0.807, 0.352 | 8, 0.968, 0.344 | 9, 0.927, 0.339 |

The jitter estimate by source at tt is 0.128 ps for the reference buffer, 0.107 ps for the detector and pump, 0.047 ps for the filter resistor, 0.037 ps for the oscillator and 0.034 ps for the output buffer.

At ss the tail search ends at its highest code (7) with a swing of 0.335 V, inside the 0.32 to 0.40 V window but with no code left above it.

## Sweeps

`python3 -m model.sweeps NAME` runs one design review sweep (`all` runs every one). The sweeps run on `LoopParams.typical()`, a hand-set copy of the tt bench figures, and on ss and ff points made from it with the ratios that the bench runs at ss and ff showed. They do not simulate anything themselves.

The ss and ff points are now built from the bench figures of the runs above (hand copies in `model/sweeps.py`, rebuilt with the bench's own reductions), and the tt point likewise. They reproduce the bench's bandwidth and peaking at each corner.

| sweep | what it varies | result |
|---|---|---|
| `dr1` | gain at the trim window ends (±20%), R1 ×0.9 and ×1.1 for process with ×0.92 at −40 °C and ×1.10 at 125 °C, MIM ±11.5% on C1 and on the MIM part of C2, at the tt point | bandwidth 3.77 to 5.93 MHz, peaking at most 0.92 dB (met) |
| `dr2` | swing at the lock position, threshold error ±4%, band, lock vtune 0.5 to 1.3 V, band choice off by ±1 count, at ss, tt and ff | kd·R1·Kvco after trim is 0.79 to 0.94 (ss), 0.77 to 1.19 (tt) and 0.71 to 1.09 (ff) of the tt design product, so the ±20% residual budget is missed at the low end at every corner. Bandwidth stays 3.30 to 5.51 MHz and peaking at most 1.05 dB (rows met) |
| `dr4` | helper released with −3.1 to +3.1 MHz residual and −120 to +120 ps phase, ss point, sub-sampling loop alone | at most one cycle slip and no `slip` flag; settling within ±2 ps takes up to 2.00 µs against the 1.3 µs handoff budget (missed); lock from reset at ss 7.85 µs (met) |
| `dr5` | divider delay over one oscillator period in 25 ps steps, dead zone 200 and 400 ps, ss and ff; then the temperature ramp | no relock or restart in 40 acquisitions, lock 6.98 to 9.24 µs (met) |
| `ramp` | −40 to 125 °C and back over 300 µs in lock, tt point, with the plan's drifts of frequency (−40 ppm/K), swing (−0.1%/K) and divider delay (1.06 ps/K) | no relock and no slip; the trim follows the swing reread from code 8 to 11 going hot and 8 to 7 going cold (met) |
| `dr7` | band curves shifted by −60 to +60 MHz, four window phases and ±1 count at the bracket, ss and ff | the kept band locks at vtune 0.63 to 1.40 V at ss and 0.64 to 1.32 V at ff, beyond the 1.3 V top of the lock range in some cases (missed) |
| `helper` | divider state at power-up (8 phases) and vtune at power-up (0, 0.9 and 1.6 V), ss, tt and ff | lock 7.50 to 9.76 µs, no relock or restart (met) |

The sweeps ran with `python3 -m model.sweeps all` after the corner runs above. The misses are these:
- DR2: the residual of the trim reaches −29% at ff and −23% at tt. The low end is a lock high in the band (vtune 1.1 to 1.2 V, count 3 or 4 below the target), where Kvco has fallen to about 0.9 of its value at the preset. The position term's reset values (−1 for a count 2 or 3 away on either side) were set for a Kvco that peaks mid-range, while the measured Kvco falls as vtune rises, so the term lowers the gain where it should raise it. With position terms of +2, +1, +1, 0, −1, −1, −1 for count errors −3 to +3, the same sweep gives 0.83 to 0.94 (ss), 0.89 to 1.19 (tt) and 0.85 to 1.18 (ff), inside ±20%, and bandwidth 3.67 to 5.51 MHz. The reset values have not been changed yet, because the logic's registers share them, and the bench figures above were made with the present ones.
- DR4: a 3.1 MHz residual leaves a tail that takes about 2 µs to come within ±2 ps, 0.7 µs over the plan's handoff line. Lock from reset still holds 12 µs at every corner.
- DR7: at ss the kept band can need up to 1.40 V of vtune when the target lies near a band edge and the count is off by one, where the plan expects the lock to stay within 0.5 to 1.3 V.

Codes other than 8, 15 and the lock code use the geometric step fitted between 8 and 15. The detector bench shows the low codes further down (code 0 at 0.445 of code 8 at tt, against 0.56 on a geometric step), so the sweeps overstate the gain at trim codes below 8.
