# Sampled loop model

The model (`model/`) steps the loop once a reference cycle (8 ns). At the reference edge the sampler takes the differential tank voltage 2A sin(φ). The pump turns it into a charge, delivered as a current pulse whose start and width come from the detector runs (at tt it starts 1.49 ns after the sample and lasts 0.996 ns). The filter is advanced exactly over the pulse and over the rest of the cycle, and the oscillator integrates Kvco(band, vtune) over the cycle. The same step runs the helper path: the divider edges, the PFD with its dead zone, the `fired` and `slip` flags and the helper pump. The control logic's sequence runs beside it at the logic rate (`model/sequencer.py`), so one model gives lock from reset, and the linearised loop at the locked point gives bandwidth and peaking.

Every parameter but the few plan values named below comes from block simulations at the corner, made by the model bench in the same run. Nothing is carried from one corner or one run to another.

## Plant

| part | how it is modelled |
|---|---|
| oscillator | frequency at the preset (0.9 V) for each band, Kvco at the preset in the locking band scaled to the other bands by f³, and a piecewise-linear Kvco shape over vtune from five runs in the locking band |
| swing | single-ended peak for each tail code at the preset, times a swing shape over vtune from the same five runs |
| detector and pump | charge −kd(trim)·(A/A₀)·sin(2πf₀τ)/(2πf₀) for a tank lead τ, with kd measured at trim code 8, the lock code, code 15 and the codes of the extreme lock cases, at the lock swing A₀ and lock vtune; other codes use the geometric step between codes 8 and 15. For the first four samples after `ss_en` rises, the charge is g·Q + q with a gain g and an extra charge q measured for each of those samples |
| reference | the sampler takes the tank at the reference edge; a late edge (`reference_delay_s`, used by the compare bench) moves the sample and the recorded error by the same time |
| filter | R1 with C1, and C2 on vtune, plus one series R-C branch for the varactor gates behind their bias resistors; advanced by the matrix exponential of the RC network, taken mode by mode |
| phase | Kvco is taken at the vtune of the cycle's start, and the tank phase advances by f·T + Kvco·∫(vtune − vtune₀)dt, with the integral carried as a filter state |
| divider and helper | divider edges where the tank phase crosses multiples of 32, delayed by the divider chain; a three-state PFD; the helper pump current once a net pulse is longer than the dead zone; `fired` beyond dead zone plus margin, `slip` beyond its threshold, all four from the helper run |
| preset | the preset divider, about 300 Ω to 0.9 V on vtune |
| temperature | frequency −40 ppm/K and swing −0.1%/K (plan), swing detector trips +10% from −40 to 125 °C (`ampdet` bench at tt, run outside CI), R1 ×0.92 at −40 °C to ×1.10 at 125 °C with kd·R1 held by the constant-gm bias (plan) |

The helper run gives one pump current, dead zone and `fired` threshold for both directions, the mean of up and dn, because the model's pump is symmetric. The bench prints the up and dn figures as well. Note that the model's helper charge, current × (net width − dead zone), is smaller than the transistor pump's. The dead zone is the first net width that moves 10 fC, while the charge at long pulses extrapolates to zero near half that width, so the model's pump delivers about 150 fC less per event at tt.

The bench simulates every block at its corner's own temperature only, so no temperature term comes from it. The divider delay (0.6 ns, 1.06 ps/K), the drift of frequency and swing and the temperature term of R1 are the plan's values. The swing detector's trips rise about 10% from −40 to 125 °C in its own bench at tt (5.8% at code 15 to 10.6% at code 0), and the model takes 10% for every code. The bench prints the divider delay as `plan_divider_delay_ps`.

The vtune load is not a single capacitance. At tt it falls from about 3 pF below 1 MHz to about 2 pF above 50 MHz, because each varactor gate sits behind a 10 kΩ bias resistor. The bench fits a shunt capacitance and one series R-C branch to the load's admittance from 10 kHz to 100 MHz, and the fit must hold within 5%.

## Block runs

The model bench (`bench/model.py`) runs these at its corner, one ngspice at a time.

| run | what it gives |
|---|---|
| eight oscillator runs, one a band, tail code 5, vtune 0.9 V through 1 kΩ with the filter on vtune | frequency at the preset for each band |
| seven oscillator runs in the locking band, one for each other tail code (code 5 is the band run) | swing for each tail code |
| four oscillator runs in the locking band at the chosen tail code, vtune 0.58, 0.74, 1.06 and 1.22 V, with the tail run at 0.9 V as the fifth point | Kvco and its shape, swing shape, and the band offset of the chosen tail code |
| four to six detector runs (the detector bench's tank and clocks, tank at the lock swing, vtune held at the lock vtune) at ±10 ps, trim codes 8, 15 and the lock code | kd by code, trim step, the zero-charge offset, and the pump pulse's start after the refclk edge and its width (`v(xsspd.pulse)` at half supply) |
| two detector runs at the lock code, ±10 ps about its zero-charge phase, with `ss_en` rising 2.7 ns before a reference edge, read over the five cycles from that edge | gain and extra charge of the first four pulses against the fifth |
| one AC run of the filter alone and of the filter with the oscillator, detector, helper pump and wiring on vtune | R1, C1, C2 and the vtune load |
| two detector runs (±10 ps) at each further trim code that the least or largest bandwidth or the largest peaking of the lock cases below lands on, at the lock swing and vtune | kd at those codes; the other codes take the geometric step |
| one helper pump run (`helpcp` with its 50 µA bias, vtune held at 0.9 V, PFD pulses through 100 Ω, flags into the logic's inverters): four transients at 1000 and 1500 ps net width, then bisection to 5 ps on the net width, up and dn | pump current up and dn, dead zone (first net width that moves 10 fC), `fired` and `slip` thresholds (flag above half supply) |

Every oscillator run has the oscillator's real loads (both CML buffers, the divider, the detector, the swing detector and the ADC sampler). It lasts 6 ns at the 5 ps step and is read from 4 to 6 ns. The tank starts from 1 mV each side in the operating point, and a 0.6 pC triangular charge pulse (20 ps) into `vcop` then brings it near its swing within a few cycles. A larger `.ic` kick is avoided because the operating point then drives a large current through the coil. Each run takes its own operating point at its own vtune, because a vtune step takes the varactor gate bias over 100 ns to follow. A run read 30 to 40 ns after a step from 0.9 V to 1.22 V was 13 MHz low and was still 4 MHz low after 116 ns (tt), so the earlier Kvco runs, which stepped vtune from 0.9 V, read Kvco about 6% low at tt and 7% low at ss. The bench stops if a run did not start from its kick and its vtune, since ngspice drops every `.ic` when it falls back to a transient operating point. A setting shared by two groups of runs is simulated once. At tt the bench also calls the jitter estimate (`model/noise.py`). The helper run takes about 15 s, and the detector runs grow from four to six when the lock code is not 8. The bench prints the CPU time of each deck (`cpu_bands_min` and so on).

The detector's gain depends on where `clk2g` lands against the refclk edge and on the refclk ramp. The model bench's detector runs keep the detector bench's clocks (40 ps ramps through 100 Ω, `clk2g` rising 250 ps after refclk). The compare bench gives them the ramp and `clk2g` timing of its own loop instead (see the compare notes). On the first detector, at tt, code 8, the tail-5 swing and vtune 0.825 V, a single detector run pair gave 1.23 fC/ps with `clk2g` 250 ps after refclk, 1.27 fC/ps at 307 ps and 0.98 fC/ps with `clk2g` 19 ps before refclk (direct ngspice runs of the model's detector deck with the sign-off `.spiceinit`). In a chip the divider's start state decides which of two such positions a tank at lock gives.

The pump's bias starts with `ss_en`, so the first pulses after it rises differ from the settled ones. On the present detector the model bench's enable runs give first-pulse gains of 0.57 (tt), 0.77 (ss) and 0.54 (ff) of the fifth pulse, and the second pulse 1.05, 1.04 and 1.24. The first detector lost its first pulse entirely (gain 0.01).

The dummy sampler's switches are off in the operating point, so its hold nodes start from an `.ic` of 0.4 V, near their running level. The main hold nodes and vcm are left to the operating point, where the main switches track.

Note that the swing must be read from a fresh start for each tail code. A run that stepped the code every 5 ns read it about 7% low, because after a code step the tail mirror's bias line takes tens of ns to recover.

## Lock point and trim

The lock point is the one the sequence reaches: the band whose frequency at the preset is closest to 4.000 GHz, the largest tail code whose swing at the preset is at or below threshold 8, and the swing reading taken at the lock vtune, as the in-lock reread leaves it. The trim code is the logic's sum of register terms,

trim = 8 + swing term(reading) + band term(band) + position term(count − 128),

with the reset values in `model/trim.py`, which the logic's registers share. Of two bracketing bands at the same distance from the target, the one above it is kept, as in the logic.

The position terms are 0 at reset for every count error. A band's count over one window reads either of the two integers around its true value, depending on the window's phase against `fdiv`, so any step in the position table can move the trim by a whole code (8%) between two acquisitions of the same band. The first table (+2, +1, +1, 0, −1, −1, −1 for count errors −3 to +3) did exactly that at ff, where a band at 127.7 counts locked at trim 9 or 10. No function of one quantised read can avoid such a step, and two reads only narrow it. We therefore checked what the term buys (`position` sweep below). With the band curves shifted in 5 MHz steps over ±50 MHz and both reads of each bracketing band, the swing reread alone keeps the bandwidth within 5.29 to 5.72 MHz at tt, 4.17 to 5.10 MHz at ss and 4.96 to 6.23 MHz at ff, against 5.03 to 6.18, 4.16 to 5.28 and 5.02 to 6.37 MHz with the first table. The reason is that the swing rises with vtune (about +0.26 of its preset value per volt at tt) while Kvco falls (about −0.47 per volt), and the swing reread in lock already follows the swing. The position registers stay writable.

Bandwidth and peaking are those of the closed loop from a phase disturbance at the detector input to the tank phase, evaluated at the sample instants.

## Bandwidth over acquisitions and temperature

The `bandwidth` and `peaking` figures are the worst over a set of lock cases:
- the final state of each of the eight acquisitions, with the trim at the code that the in-lock swing reread steps it to at the acquisition's own vtune, band and count;
- a temperature ramp in lock from each distinct lock state (band, tail code and count) among them, run from reset at the corner, then to −40 °C, held for three watch windows, up to 125 °C, held again, and back to the corner's temperature, at 300 reference cycles per kelvin.

The ramp runs the plant and the sequence together, so the swing reread and the trim steps are those of the logic. A real ramp is slow against the 16.4 µs watch, while the simulated one moves about 7 K a watch window. Each ramp case is therefore judged at the code that the reread gives at its temperature, and the code the compressed run held is kept beside it in the case file (`held_trim`). Cases are taken every 512 reference cycles while locked. For each case R1 takes its temperature, kd·R1 is held, and the swing, Kvco and vtune are those of the moment.

The bench prints the figure with the least margin inside the specification's 3 to 6 MHz as `bandwidth_mhz`, so either end fails the row, and the largest peaking as `peaking_db`. It also prints each acquisition's trim code, count error, bandwidth and peaking, the ramp's least and largest bandwidth with their temperature and code, and where the worst came from (`bandwidth_worst_from_ramp`, `bandwidth_worst_seed`, `bandwidth_worst_temp_c`). It writes its parameter set (`params.json`) and every lock case (`lock_cases.json`) to its run folder, where the sweeps read them.

## Lock time

Lock time is the time from reset until the sequence has declared lock and the tank phase stays within ±2 ps of its final value. The bench runs eight acquisitions from different tank start phases and divider states and prints the longest.

## Results

The figures below come from the model with parameters from the schematic blocks on the redesigned detector and pump (`signoff sim signoff/rastank.toml model --corner C -j 1`, runs `model_tt`, `model_ss` and `model_ff`, 14:18 to 14:33 UTC). Jitter is an estimate and is run at tt only. Bold figures miss the specification's row.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth, worst case (MHz) | 4.12 | **2.77** | 5.49 | 3 to 6 |
| worst bandwidth from | ramp, 23 °C, trim 8 | ramp, −20 °C, trim 5 | ramp, 61 °C, trim 11 | |
| bandwidth, least and largest of all cases (MHz) | 4.12, 4.52 | 2.77, 3.45 | 4.38, 5.49 | |
| peaking, worst case (dB) | 0.67 | 0.80 | 0.80 | 1.5 |
| worst peaking from | ramp, −40 °C | ramp, −40 °C | ramp, 14 °C | |
| acquisitions: count errors read, trim code | 0 and −1, 9 | +1 and +2, 8 | −1, +1 and +2, 8 | |
| acquisitions: bandwidth (MHz), peaking (dB) | 4.34, 0.64 | 3.30, 0.60 | 4.68 to 4.74, 0.79 to 0.80 | |
| ramp: least bandwidth (MHz) | 4.12 at 23 °C, trim 8 | 2.77 at −20 °C, trim 5 | 4.38 at 14 °C, trim 8 | |
| ramp: largest bandwidth (MHz) | 4.52 at 69 °C, trim 10 | 3.45 at 75 °C, trim 8 | 5.49 at 61 °C, trim 11 | |
| ramps run, relocks, restarts | 2, 0, 0 | 2, 0, 0 | 3, 0, 0 | |
| lock from reset, longest and shortest of 8 (µs) | 8.30, 6.74 | 9.07, 7.76 | 8.20, 6.93 | 12 |
| relocks and restarts in the acquisitions | 0, 0 | 0, 0 | 0, 0 | |
| integrated jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.151 | | | 1.5 |
| CPU time of the ngspice runs (min) | 3.99 | 3.38 | 3.19 | 4 |
| of which the further detector codes (min) | 0.25 | 0.79 | 0.27 | |

| parameter | tt | ss | ff |
|---|---|---|---|
| locking band, its frequency at 0.9 V, tail 5 (GHz) | 3, 3.994 | 2, 4.037 | 4, 3.964 |
| tail code, swing at the lock vtune (V) | 5, 0.340 | 7, 0.350 | 5, 0.370 |
| lock point at the rounded count: count error, trim, vtune (V) | 0, 9, 0.919 | +1, 8, 0.784 | −1, 8, 0.997 |
| kd by trim code (fC/ps at that swing) | 8: 1.035, 9: 1.093, 10: 1.188, 15: 1.431 | 5: 0.564, 6: 0.619, 7: 0.651, 8: 0.759, 15: 0.884 | 8: 1.295, 11: 1.609, 15: 1.976 |
| geometric step between codes 8 and 15 | 1.047 | 1.022 | 1.062 |
| pump pulse after the sample, width (ns) | 1.487, 0.996 | 1.548, 1.008 | 1.440, 0.992 |
| R1 (kΩ), C1 (pF), C2 with the vtune load (pF) | 1.775, 269.7, 2.517 | 2.110, 301.3, 2.158 | 1.491, 239.5, 2.679 |
| helper in the model: pump (µA), dead zone (ps) | 1000, 290 | 957, 365 | 1046, 230 |

The redesigned detector brings tt and ff inside the window, and ss now misses at its low end. kd·R1 per volt of swing at code 8 is 0.85 (ss) and 0.97 (ff) of tt's, where the first detector gave 0.95 and 0.90. The worst case at ss comes from the cold end of the ramp. Going cold, the swing reading rises and the trim steps down to code 5, and the low codes lie well under the geometric step at ss (code 5 at 0.743 of code 8, code 7 at 0.857), while the high codes compress (code 15 at 1.165). The ss acquisitions alone sit at 3.30 MHz. The miss is therefore the detector's low gain at ss and its compressed trim, and it is listed as open.

The planted fault `lpf_r1_length` (R1 drawn 16.5 um long) still fails the `bandwidth` row, with 11.15 MHz at tt (model bench on a copy of this tree with the fault applied, run `fault_r1_tt`).

## Sweeps

`python3 -m model.sweeps NAME --run FOLDER` runs one design review sweep (`all` runs every one), and `make model-sweeps` runs them all. FOLDER holds the model bench's run folder of each corner (`ss/`, `tt/`, `ff/`), from which the sweeps read `params.json` and `lock_cases.json`. `make model-sweeps` takes `build/signoff/rastank/spec/model` by default, where the sign-off run of `make test` is expected to leave the bench's folders (not yet checked against a sign-off run), or another folder given as `MODEL_RUN`. A missing or garbled file fails the sweep. The sweeps simulate nothing themselves, and they take the helper run's pump, dead zone and flag thresholds from the bench, with the plan's divider delay.

The results below come from `make model-sweeps MODEL_RUN=...` on the first detector's bench runs (13:15 to 13:18 UTC). They have not been run again on the redesigned detector.

| sweep | what it varies | result |
|---|---|---|
| `dr1` | gain at the trim window ends (±20%), R1 ×0.9 and ×1.1 for process with ×0.92 at −40 °C and ×1.10 at 125 °C, MIM ±11.5% on C1 and on the MIM part of C2, at the tt lock point | bandwidth 4.46 to 7.11 MHz, peaking at most 0.82 dB (missed, above 6 MHz) |
| `dr2` | swing at the lock position, threshold error ±4%, band, lock vtune 0.5 to 1.3 V, band choice off by ±1 count, at ss, tt and ff | kd·R1·Kvco after trim is 0.486 to 0.913 (ss), 0.879 to 1.197 (tt) and 0.763 to 1.024 (ff) of the tt design product, against ±20%. Bandwidth 2.61 to 5.10 (ss), 4.95 to 6.97 (tt) and 4.33 to 5.88 MHz (ff), peaking at most 0.85 dB (missed at ss and ff low and at tt high) |
| `dr4` | helper released with −3.1 to +3.1 MHz residual and −120 to +120 ps phase, ss point, sub-sampling loop alone | at most one cycle slip and no `slip` flag; settling within ±2 ps takes up to 1.86 µs against the 1.3 µs handoff budget (missed); lock from reset at ss 7.06 µs (met) |
| `dr5` | divider delay over one oscillator period in 25 ps steps, dead zone 200 and 400 ps, ss and ff; then the temperature ramp | no relock or restart in 40 acquisitions, lock at most 9.03 µs (met) |
| `dr7` | band curves shifted by −60 to +60 MHz, four window phases and ±1 count at the bracket, ss and ff | the kept band locks at vtune 0.659 to 1.236 V at ss and 0.675 to 1.078 V at ff (met) |
| `gain` | detector gain scaled from 0.60 to 1.10 on every lock case of the three bench runs | best scale 0.89, with 3.31 to 5.72 MHz, 0.018 MHz above 5.7 at ff; no scale holds 3.3 to 5.7 MHz at every corner (missed) |
| `position` | band curves shifted over ±50 MHz in 5 MHz steps, both reads of each bracketing band, position terms 0 against the first table | no band at two trim codes; bandwidth 5.29 to 5.72 (tt), 4.17 to 5.10 (ss) and 4.96 to 6.23 MHz (ff), against 5.03 to 6.18, 4.16 to 5.28 and 5.02 to 6.37 MHz with the first table, which put one band at two codes in 13 to 16 of 21 shifts (met) |
| `helper` | divider state at power-up (8 phases) and vtune at power-up (0, 0.9 and 1.6 V), ss, tt and ff | lock at most 8.77 µs, no relock or restart (met) |
| `ramp` | −40 to 125 °C and back in lock, tt point, held codes | no relock and no slip; trim 9 to 11 going hot and 9 to 6 going cold (met) |

The `gain` sweep answers how far the pump must move on this detector. Bandwidth follows the gain about in proportion, so 0.89 of the present gain puts ss cold at 3.31 MHz and ff warm at 5.72 MHz. The spread from the lowest to the highest case is 1.74 to 1, while the window allows 1.73, so no single scale fits until the ss cold end rises or the ramp's trim overshoot shrinks. The sweep also scales each corner so that kd·R1 per volt of swing at code 8 equals tt's, as a pump with a flat gain·R1 would give (ss and ff are now 0.948 and 0.898 of tt). Then 0.81 of the tt gain fits best, with 3.18 to 5.80 MHz, because flattening raises ff by 11%. The sweep reads the detector's gain from the bench, so a new detector's figures flow in with the next bench run.

DR1 and DR2 now miss where the earlier record met them. The hand-copied corner figures had Kvco 6 to 7% low, and the present bench locks at tt one code higher than before (trim 8). DR2 at ss also meets the measured low codes (code 6 at 0.75 of code 8).

Codes other than 8, 15, the lock code and those of the extreme lock cases take the geometric step between 8 and 15. The detector bench shows the low codes further down (code 0 at 0.445 of code 8 at tt, against 0.57 on the step), so the sweeps overstate the gain at codes below 8 where they are not measured.
