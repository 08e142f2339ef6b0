# Sampled loop model

The model (`model/`) steps the loop once a reference cycle (8 ns). At the reference edge the sampler takes the tank, and the pump turns the tank's lag into a charge by the curve that the detector runs measure over ±40 ps at the trim code in use and the temperature of the moment. The charge is delivered as a current pulse whose start and width come from the detector runs (at tt it starts 1.49 ns after the sample and lasts 0.996 ns). The filter is advanced exactly over the pulse and over the rest of the cycle, and the oscillator integrates Kvco(band, vtune) over the cycle. The same step runs the helper path: the divider edges, the PFD with its dead zone, the `fired` and `slip` flags and the helper pump. The control logic's sequence runs beside it at the logic rate (`model/sequencer.py`), so one model gives lock from reset, and the linearised loop at the locked point gives bandwidth and peaking.

Every parameter but the few plan values named below comes from block simulations at the corner, made by the model bench in the same run. Nothing is carried from one corner or one run to another.

## Plant

| part | how it is modelled |
|---|---|
| oscillator | frequency at the preset (0.9 V) for each band, Kvco at the preset in the locking band scaled to the other bands by f³, and a piecewise-linear Kvco shape over vtune from five runs in the locking band |
| swing | single-ended peak for each tail code at the preset, times a swing shape over vtune from the same five runs |
| detector and pump | charge Q(code, T, τ)·(A/A₀) for a tank lag τ against the lock point, from the detector curves at the lock swing A₀ and lock vtune (below). Beyond ±40 ps the charge follows sin(2πf₀τ) from the curve's end. For the first four samples after `ss_en` rises, the charge is g·Q + q with a gain g and an extra charge q measured for each of those samples |
| reference | the sampler takes the tank at the reference edge; a late edge (`reference_delay_s`, used by the compare bench) moves the sample and the recorded error by the same time |
| filter | R1 with C1, and C2 on vtune, plus one series R-C branch for the varactor gates behind their bias resistors; advanced by the matrix exponential of the RC network, taken mode by mode |
| phase | Kvco is taken at the vtune of the cycle's start, and the tank phase advances by f·T + Kvco·∫(vtune − vtune₀)dt, with the integral carried as a filter state |
| divider and helper | divider edges where the tank phase crosses multiples of 32, delayed by the divider chain; a three-state PFD; the helper pump current once a net pulse is longer than the dead zone; `fired` beyond dead zone plus margin, `slip` beyond its threshold, all four from the helper run |
| preset | the preset divider, about 300 Ω to 0.9 V on vtune |
| temperature | the detector curves and R1 at −40, 27 and 125 °C, each joined by a parabola through the three; frequency −40 ppm/K and swing −0.1%/K (plan), swing detector trips +10% from −40 to 125 °C (`ampdet` bench at tt, run outside CI) |

The helper run gives one pump current, dead zone and `fired` threshold for both directions, the mean of up and dn, because the model's pump is symmetric. The bench prints the up and dn figures as well. Note that the model's helper charge, current × (net width − dead zone), is smaller than the transistor pump's. The dead zone is the first net width that moves 10 fC, while the charge at long pulses extrapolates to zero near half that width, so the model's pump delivers about 150 fC less per event at tt.

The bench simulates the detector, the pump and the filter at −40, 27 and 125 °C and every other block at its corner's own temperature only. The divider delay (0.6 ns, 1.06 ps/K) and the drift of frequency and swing are the plan's values. R1 moves less over temperature than the plan's ×0.92 at −40 °C to ×1.10 at 125 °C (filter alone, schematic, ×0.975 and ×1.054 against 27 °C at tt). The swing detector's trips rise about 10% from −40 to 125 °C in its own bench at tt (5.8% at code 15 to 10.6% at code 0), and the model takes 10% for every code. The bench prints the divider delay as `plan_divider_delay_ps`.

The vtune load is not a single capacitance. At tt it falls from about 3 pF below 1 MHz to about 2 pF above 50 MHz, because each varactor gate sits behind a 10 kΩ bias resistor. The bench fits a shunt capacitance and one series R-C branch to the load's admittance from 10 kHz to 100 MHz, and the fit must hold within 5%.

## Detector curves

The pump compresses within a few tens of ps of its zero, and at slow corners its gain moves far over temperature, so the model takes the charge against tank lag as measured and not as a line. At each of −40, 27 and 125 °C the bench runs:
- the lock code over the lags −40, −20, −10, 0, +10, +20 and +40 ps in one transient;
- every other code it needs over −10 and +10 ps, one code after the other in a second transient.

The tank is a sine at 4 GHz whose phase steps between lags in the middle of a cycle, after the pump pulse has ended. Each lag is held for two reference cycles and only the second is read, because at slow and cold corners part of one cycle's charge carries into the next. Each transient starts one cycle ahead of its first lag.

The lock code's curve is a cubic spline through its points. Another code takes the lock code's curve at the same temperature, scaled by the least-squares ratio of its two charges to that curve, so its slope is measured and its compression is the lock code's. A code without runs takes the nearest measured one times the geometric step fitted to the measured codes at the corner's temperature. Between temperatures the model takes the parabola through the three (a line between the ends misses the pump's curvature by about 5% at 27 °C), and it holds the end values beyond them. The lag axis is taken from the lock code's zero at the corner's temperature, so the zero's drift over temperature is in the model.

The codes are code 8, the lock code and every code that the swing reading reaches over −40 to 125 °C at the lock point (`expected_codes` in `model/worst.py`). Where the acquisitions or the ramps then reach a code without runs, the bench runs it at the three temperatures and repeats the lock cases.

The linearised loop takes the slope of the curve at its own zero, at the case's code and temperature, with R1 at that temperature. With a curve at one temperature alone (the compare bench), R1 takes the plan's drift and kd·R1 is held.

We checked the stepped runs with the schematic detector against reference runs, where a single-phase run is the detector bench's tank and clocks with one transient per lag, read at the fourth edge:

| corner, temperature, code | lags (ps) | stepped run (fC) | reference (fC) |
|---|---|---|---|
| ss, −40 °C, 8 | −10, 0, +10, +20 | −7.836, −1.632, 4.045, 9.147 | −7.863, −1.731, 4.025, 9.122 |
| ss, −40 °C, 7 after 8 in one transient | −10, 0, +10 | −7.993, −2.787, 3.384 | −8.001, −2.777, 3.379 |
| ss, −40 °C, 9 after 7 | −10, 0, +10 | −7.868, −2.726, 3.217 | −7.678, −2.631, 3.288 |
| ss, −40 °C, 10 after 9 | −10, 0, +10 | −8.999, −3.166, 3.392 | −8.795, −3.100, 3.452 |

The first row holds the tank at 0.36 V and vtune at 0.9 V, starts its first lag two cycles after the operating point, and is checked against single-phase runs. The others hold the ss lock point (0.351 V, 0.784 V) and start one cycle after it, as the bench does, and their single-phase column is a stepped run of that code alone, started two cycles after. A code that follows another in the same transient reads its slope within 1.2%, and the lock code's whole curve started one cycle after the operating point reads within 0.09 fC of one started two cycles after.

## Block runs

The model bench (`bench/model.py`) runs these at its corner, one ngspice at a time.

| run | what it gives |
|---|---|
| eight oscillator runs, one a band, tail code 5, vtune 0.9 V through 1 kΩ with the filter on vtune | frequency at the preset for each band |
| seven oscillator runs in the locking band, one for each other tail code (code 5 is the band run) | swing for each tail code |
| four oscillator runs in the locking band at the chosen tail code, vtune 0.58, 0.74, 1.06 and 1.22 V, with the tail run at 0.9 V as the fifth point | Kvco and its shape, swing shape, and the band offset of the chosen tail code |
| at each of −40, 27 and 125 °C, one detector run of the lock code over seven lags and one of the other codes over two lags each (the detector bench's clocks, tank at the lock swing, vtune held at the lock vtune) | the detector curves, the zero-charge offset, and the pump pulse's start after the refclk edge and its width (`v(xsspd.pulse)` at half supply) |
| two detector runs at the lock code, ±10 ps about its zero-charge phase, with `ss_en` rising 2.7 ns before a reference edge, read over the five cycles from that edge | gain and extra charge of the first four pulses against the fifth |
| one AC run of the filter alone and of the filter with the oscillator, detector, helper pump and wiring on vtune | R1, C1, C2 and the vtune load |
| one AC run of the filter alone at each of −40, 27 and 125 °C | R1 over temperature, as its ratio to R1 at the corner's temperature |
| at each temperature, one detector run of the codes that the lock cases below reached and the first runs missed, two lags each | their curves |
| one helper pump run (`helpcp` with its 50 µA bias, vtune held at 0.9 V, PFD pulses through 100 Ω, flags into the logic's inverters): four transients at 1000 and 1500 ps net width, then bisection to 5 ps on the net width, up and dn | pump current up and dn, dead zone (first net width that moves 10 fC), `fired` and `slip` thresholds (flag above half supply) |

Every oscillator run has the oscillator's real loads (both CML buffers, the divider, the detector, the swing detector and the ADC sampler). It lasts 6 ns at the 5 ps step and is read from 4 to 6 ns. The tank starts from 1 mV each side in the operating point, and a 0.6 pC triangular charge pulse (20 ps) into `vcop` then brings it near its swing within a few cycles. A larger `.ic` kick is avoided because the operating point then drives a large current through the coil. Each run takes its own operating point at its own vtune, because a vtune step takes the varactor gate bias over 100 ns to follow. A run read 30 to 40 ns after a step from 0.9 V to 1.22 V was 13 MHz low and was still 4 MHz low after 116 ns (tt), so the earlier Kvco runs, which stepped vtune from 0.9 V, read Kvco about 6% low at tt and 7% low at ss. The bench stops if a run did not start from its kick and its vtune, since ngspice drops every `.ic` when it falls back to a transient operating point. A setting shared by two groups of runs is simulated once. At tt the bench also calls the jitter estimate (`model/noise.py`). The helper run takes about 15 s. The bench prints the CPU time of each group of decks (`cpu_bands_min`, and `cpu_curves_m40_min`, `cpu_curves_27_min` and `cpu_curves_125_min` for the detector curves at each temperature), and for each temperature and code the slope at the zero (`kd_code8_tm40_fc_per_ps` and so on), and for the lock code the zero and the ratio of the ±20 ps secant to that slope (`compression20_code8_t27`).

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

The ramp runs the plant and the sequence together, so the swing reread and the trim steps are those of the logic. A real ramp is slow against the 16.4 µs watch, while the simulated one moves about 7 K a watch window. Each ramp case is therefore judged at the code that the reread gives at its temperature, and the code the compressed run held is kept beside it in the case file (`held_trim`). Cases are taken every 512 reference cycles while locked. For each case R1 takes its temperature, the detector's slope is the curve's at the case's code and temperature, and the swing, Kvco and vtune are those of the moment.

The bench prints the figure with the least margin inside the specification's 3 to 6 MHz as `bandwidth_mhz`, so either end fails the row, and the largest peaking as `peaking_db`. It also prints each acquisition's trim code, count error, bandwidth and peaking, the ramp's least and largest bandwidth with their temperature and code, and where the worst came from (`bandwidth_worst_from_ramp`, `bandwidth_worst_seed`, `bandwidth_worst_temp_c`). It writes its parameter set (`params.json`) and every lock case (`lock_cases.json`) to its run folder, where the sweeps read them.

## Lock time

Lock time is the time from reset until the sequence has declared lock and the tank phase stays within ±2 ps of its final value. The bench runs eight acquisitions from different tank start phases and divider states and prints the longest.

## Results

The figures below come from the model with parameters from the schematic blocks on the redesigned detector and pump, with the detector curves and R1 at −40, 27 and 125 °C (`signoff sim signoff/rastank.toml model --corner C`, runs `final2_tt`, `final2_ss` and `final2_ff` under `build/work/model`, one corner at a time beside other work on the machine). Jitter is an estimate and is run at tt only. Bold figures miss the specification's row.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| bandwidth, worst case (MHz) | 3.93 | **2.53** | 5.92 | 3 to 6 |
| worst bandwidth from | ramp, −40 °C, trim 8 | ramp, −40 °C, trim 5 | ramp, 61 °C, trim 11 | |
| bandwidth, least and largest of all cases (MHz) | 3.93, 4.72 | 2.53, 3.93 | 4.66, 5.92 | |
| peaking, worst case (dB) | 0.71 | 0.79 | 0.79 | 1.5 |
| worst peaking from | ramp, −40 °C | ramp, −40 °C | ramp, 13 °C | |
| acquisitions: count errors read, trim code | 0 and −1, 9 | +1 and +2, 8 | −1, +1 and +2, 8 | |
| acquisitions: bandwidth (MHz), peaking (dB) | 4.54, 0.62 | 3.33, 0.60 | 4.87 to 4.94, 0.77 | |
| ramp: least bandwidth (MHz) | 3.93 at −40 °C, trim 8 | 2.53 at −40 °C, trim 5 | 4.66 at 13 °C, trim 8 | |
| ramp: largest bandwidth (MHz) | 4.72 at 69 °C, trim 10 | 3.93 at 75 °C, trim 8 | 5.92 at 61 °C, trim 11 | |
| ramps run, relocks, restarts | 2, 0, 0 | 2, 0, 0 | 3, 0, 0 | |
| lock from reset, longest and shortest of 8 (µs) | 8.28, 6.74 | 9.08, 7.81 | 8.19, 6.93 | 12 |
| integrated jitter, 10 kHz to 40 MHz (ps rms, estimate) | 0.152 | | | 1.5 |
| CPU time of the ngspice runs (min) | 8.82 | 8.12 | 9.43 | 4 |
| of which the detector curves at −40, 27 and 125 °C (min) | 1.30, 1.23, 1.23 | 1.37, 1.32, 1.34 | 1.56, 1.44, 1.47 | |

| parameter | tt | ss | ff |
|---|---|---|---|
| locking band, tail code, swing at the lock vtune (V) | 3, 5, 0.340 | 2, 7, 0.351 | 4, 5, 0.370 |
| lock point at the rounded count: count error, trim, vtune (V) | 0, 9, 0.919 | +1, 8, 0.784 | −1, 8, 0.997 |
| codes with detector runs, the whole curve's code | 8 to 11, 9 | 5 to 8, 8 | 8 to 11, 8 |
| slope at the zero, whole curve's code, −40 / 27 / 125 °C (fC/ps) | 1.020, 1.140, 0.955 | 0.614, 0.817, 0.766 | 1.347, 1.334, 1.123 |
| ±20 ps secant against that slope, −40 / 27 / 125 °C | 0.84, 0.85, 0.92 | 0.78, 0.83, 0.89 | 0.84, 0.89, 0.93 |
| zero against the corner's, −40 / 27 / 125 °C (ps) | +2.9, 0, −3.4 | +7.8, +4.2, 0 | 0, −2.0, −4.7 |
| geometric step fitted to the measured codes | 1.069 | 1.097 | 1.083 |
| R1 at −40 / 27 / 125 °C (kΩ) | 1.731, 1.775, 1.870 | 1.952, 2.002, 2.110 | 1.491, 1.530, 1.612 |
| pump pulse after the sample, width (ns) | 1.486, 0.997 | 1.548, 1.008 | 1.440, 0.993 |
| C1 (pF), C2 with the vtune load (pF) | 269.7, 2.517 | 301.3, 2.158 | 239.5, 2.679 |
| helper in the model: pump (µA), dead zone (ps) | 1000, 290 | 957, 365 | 1046, 230 |

The worst case at every corner now comes from the ramp, and at tt and ss from its cold end. The transient pump is weakest cold at ss: at code 8 its slope times R1 is 0.74 of the 125 °C value, where the DC cut of the pump gave 1.21 for Gm·R1, because the slow and cold pump does not settle within its pulse (R5-5). At −40 °C the ss curve also saturates near ±10 fC and its ±20 ps secant is 0.78 of its slope. Going cold, the swing reading rises and the trim steps down to code 5, so ss reaches 2.53 MHz. At ff the ramp steps up to code 11 going hot, while the pump hardly changes from −40 to 27 °C (1.347 and 1.334 fC/ps at code 8), which puts ff at 5.92 MHz. The spread from the lowest case to the highest is 2.34 to 1, against 2 to 1 in the row, so no scale of the pump fits every corner until the ss cold pump rises (R5-5) or the codes' spread over temperature shrinks.

The measured R1 rises 8.1% from −40 to 125 °C at tt (×0.975 and ×1.054 against 27 °C), where the plan took 20%, and the plan's R1 term had put the ss cold case about 0.25 MHz lower (2.28 MHz in run `final_ss`).

The compare bench at ss on these curves (`signoff sim signoff/rastank.toml compare --corner ss`, run `compare_ss`, schematic) gives a phase-step overshoot of 0.348% in the model against 0.357% on transistors (2.58% apart, against 20%), phase settling 2.00%, frequency settling 3.39% and frequency overshoot 5.12% apart. Its detector runs at the corner's temperature alone take 0.66 CPU-minutes, and the whole bench 13.5.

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

On the bench runs with the detector curves over temperature (`final2_tt`, `final2_ss` and `final2_ff`), `dr1` meets its rows (at most 5.58 MHz and 0.96 dB) and `gain` misses: the best scale is 1.06 of the present gain, with 2.68 to 6.30 MHz, and no scale holds 3.3 to 5.7 MHz at every corner. The other sweeps were not run on them, and the rest of this section holds the earlier figures.

The `gain` sweep answers how far the pump must move on this detector. Bandwidth follows the gain about in proportion, so 0.89 of the present gain puts ss cold at 3.31 MHz and ff warm at 5.72 MHz. The spread from the lowest to the highest case is 1.74 to 1, while the window allows 1.73, so no single scale fits until the ss cold end rises or the ramp's trim overshoot shrinks. The sweep also scales each corner so that kd·R1 per volt of swing at code 8 equals tt's, as a pump with a flat gain·R1 would give (ss and ff are now 0.948 and 0.898 of tt). Then 0.81 of the tt gain fits best, with 3.18 to 5.80 MHz, because flattening raises ff by 11%. The sweep reads the detector's gain from the bench, so a new detector's figures flow in with the next bench run.

DR1 and DR2 now miss where the earlier record met them. The hand-copied corner figures had Kvco 6 to 7% low, and the present bench locks at tt one code higher than before (trim 8). DR2 at ss also meets the measured low codes (code 6 at 0.75 of code 8).

Codes without detector runs take the geometric step fitted to the measured codes. The detector bench shows the low codes further down (code 0 at 0.445 of code 8 at tt, against 0.57 on the step), so the sweeps overstate the gain at codes below the measured ones.
