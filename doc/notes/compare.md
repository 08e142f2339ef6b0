# Model against transistors, and ten cycles in lock

The full transistor loop costs about 20 CPU-minutes a microsecond, so lock at ss and ff rests on two shorter runs. The `compare` bench closes the sub-sampling loop on the transistor reference buffer, detector, pump and filter around a behavioural oscillator and dividers fitted at the corner, and holds its phase and frequency steps against the sampled model. The `ten_cycles` bench runs the oscillator, its loads and the sub-sampling loop on transistors for ten reference cycles from lock and checks the cycle count and the sign of the correction.

## compare

### Fitted oscillator and dividers

`bench/behavioural/vco_fit_beh.spice` stands in for the whole `vco`, the divider buffer and the dividers. It is a phase integrator (a B-source current into 1 F) that integrates Kvco times the vtune deviation, so the tank runs at exactly 4.000 GHz at the fitted lock vtune. Two B-sources give vdd ± A sin(phase), each through 50 Ohm onto `vcop` and `vcon`. The divide-by-two output (`clk2g`) and the divide-by-32 output (`pdiv`) are tanh-shaped squares of half and a 32nd of the same phase, delayed by the fitted divider delay, each through 1 kOhm. The varactor load on vtune is a shunt capacitance and one series R-C branch. Each parameter is measured by the bench at its corner:

| parameter | source in the bench |
|---|---|
| band | the model's band search on its band runs (tail 5) |
| lock vtune, Kvco | quadratic through three vtune levels of the transistor oscillator with its real loads (cml2cmos twice, tspc2, sspd, ampdet, bias), 50 ns a level, read over the last 30 ns, centred on the band's frequency at 0.9 V and 350 MHz/V |
| swing A | mean single-ended peak over the same windows |
| divider delay | rising tank crossing to the next `clk2g` edge of the transistor tspc2 in the same run |
| vtune load | shunt C and R-C branch from the model's AC run of the oscillator on vtune, cross-checked by the charge into vtune after a 60 mV step of the fit run |

The tail and trim codes are the loop bench's presets (tail 5, trim 8), and the model is evaluated at the same codes and band.

### Model parameters

The model's block runs (`model/blocks.py`) run with the tail and trim codes fixed at 5 and 8, and two of them are shared with this bench so that the model describes the loop that the bench closes:
- The model's Kvco runs are the oscillator fit above. The model's Kvco and its shape come from the three levels, so the model and the fitted oscillator have the same gain at the same vtune, bias and loads.
- The detector runs take the refclk ramp and the `clk2g` timing of the placement run. The ramp is the 20 to 80% rise of refclk over 0.6. `clk2g` follows the tank, so its timing against refclk is moved by the tank's move from the placement run to the lock phase. The detector runs are made at the lock swing and vtune.

The detector's gain depends strongly on that timing. With the fitted divider at tt, `clk2g` crosses mid-swing about 2 ps before refclk, where the pulser's first flip-flop races the two, and the gain at code 8 is about 0.8 of the gain with `clk2g` 250 ps after refclk.

Note that the 50 Ohm source is stiffer than the tank, so the sampler's kick on the tank is understated. It changes the lock phase (about -8 ps here against -4.6 ps on the transistor tank at tt) and the spur, but not the loop's step response, which is what the bench compares.

### Blocks on transistors

The reference (0.8 V peak to peak sine through 50 Ohm and 2 pF of pad) drives the transistor `refbuf`. `refclk` is loaded with `sspd`, the transistor `tspc2` that makes the logic clock and the `pfd` with the estimated wiring of the analog top. The transistor `sspd` drives the transistor `lpf`. The helper pump is left out, so its off-state leakage is not in this run.

### Runs

1. The model's band and tail runs, then the fit run above, which is also the model's Kvco run.
2. A placement run with the pump off, which reads the error of the first sample after closing and the refclk and `clk2g` timing. The oscillator phase is then shifted to put that sample 10 ps after the loop bench's lock phase. The model's detector, filter and helper runs follow.
3. One closed run. `ss_en` rises at 95.5 ns, after refbuf's input coupling has settled. The loop then settles from the phase step for 62 reference cycles (0.5 us), and the oscillator's free-running frequency steps by +0.8 MHz 0.2 ns after the next sample. The run goes on for 64 more cycles (0.51 us).

`locked` applies the loop bench's lock rule (`rastank.measure.lock_state`: correction of at least half the step, every error of the last 25 cycles within 2 ps of their mean, drift below 1 ps) to the 63 samples before the frequency step.

### Reductions

The reductions are in `rastank/steps.py`, with tests in `tests/test_steps.py`.

- Phase step: the phase error of each reference cycle, averaged over neighbouring pairs of cycles, against the mean of the last 25 values of the record. refclk alternates by about 1 ps from one cycle to the next with the state of the logic clock divider that loads it, and without the pair average that alternation reads as several percent of overshoot.
- Frequency step: the tank frequency against 4.000 GHz, from the phase error two cycles apart, for the same reason (a one-cycle difference would show the alternation as 0.5 MHz).
- Settling time is the time from the first sample until the record stays within 20% of its largest deviation, with at least five samples inside. A record that does not settle raises an error.
- Overshoot is the largest swing past the final value after the largest deviation, on the far side, as a share of that deviation.
- The settling agreement is |model - transistors| / transistors in percent. The overshoot agreement is the same ratio of the two overshoots, each a share of its step. Both are often below 2%, so the difference in points of the step is printed as well (`*_overshoot_points`) and gates nothing. A transistor run with no overshoot prints no agreement figure, and its row fails.

The model (`model.steps.phase_step` and `frequency_step`) gets the same step, the same number of cycles and the same reductions. Its phase step is the measured step of the transistor run, and it starts as the transistor run does, with `ss_en` just risen, so its first four pulses follow the measured enable profile.

The refclk edges are still settling when the loop closes at 95.5 ns, because of the reference buffer's input coupling: over the following 60 ns they move 0.6 ps at tt and 1.6 ps at ss (23:21 runs), against a 6 to 12 ps step. The model's sampler is given the same reference, as the lateness of each refclk edge against the source's own zero crossing, taken against its mean over the last 25 samples (`refclk_settling_ps` prints its first value). It moves the model's sample and its recorded error alike.

## ten_cycles

The deck is the loop bench's (`bench/loop.py`, same presets and 5 ps step) without the helper path. The divider chain behind `clk2g`, the PFD and the helper pump idle in lock with `help_en` low and load neither the tank nor the sampler, so they are replaced by the loop bench's stand-ins (the pump's bias diode and capacitor, 10 fF on `clk2g`, 1 MOhm on the flags). Every other block runs on transistors: `vco`, both `cml2cmos`, `refbuf`, the logic clock and 2 GHz `tspc2`, `sspd`, `lpf`, `ampdet` and `bias`. The node between R1 and C1 is saved as well.

The runs are:

1. `refbuf` alone for 25 reference periods, with the same source and estimated wiring on its outputs. Its coupling node settles with about 17 ns, and from the operating point the reference edges of the full deck start 190 ps late. Every later run starts that node (`.ic v(xchip.xref.a)`) at its value in the last period of this run, at the phase of that run's reference.
2. Two pump-off runs that end 9 ns after `ss_en` would rise (48.5 ns) and read the frequency from 19.5 ns to their end. The first starts at the loop bench's vtune guess, and the second at the vtune that the loop bench's Kvco predicts. The lock vtune comes from the secant of the two runs (or the loop bench's Kvco when they lie less than 20 mV apart).
3. Two closed runs. `ss_en` rises at 39.5 ns, and each run lasts 11.5 reference cycles from there and is read over its first ten. The reference delay puts the first closed sample 5 ps either side of the loop bench's lock phase.

The reference source runs from time zero (its delay is moved back by whole periods), so `refbuf` can start at its running bias.

Each run is paused after two steps, and vtune is compared with its `.ic`. When every operating-point method fails, ngspice falls back to a transient operating point that drops all initial conditions. At ff with every block on transistors that happened at 0.83 V (vtune came out at 0.532 V, the tank without its kick), while 0.82 and 0.84 V converged by source stepping. A run that misses stops there and is repeated from a vtune 0.3 mV higher, at most twice. Note that without the `.ic` the operating point does not converge at all, because vtune has no DC path.

| figure | meaning |
|---|---|
| `count` | the count farthest from 32 over both runs' twenty reference cycles (rising crossings of `vcop - vcon`) |
| `sign_ok` | 1 when vtune (mean over the last cycle against the cycle before closing), the charge on C1 and the phase error all move lower in the run with the later reference |

Note that the sign test compares the two runs with each other, so a static phase offset, a preset error or a slow drift shared by both runs cancels. The tank frequency still falls by about 0.3 MHz over the first 100 ns after start, which both runs share. The static phase error has its own row in the offset bench.

## Results

Every figure below comes from the schematic, in a run of `signoff sim signoff/rastank.toml BENCH --corner CORNER` with the netlist of the time given. CPU time is the bench's own `cpu_min`.

### compare

The runs below have the present model parameters (Kvco from the fit, detector runs with the loop's refclk ramp and `clk2g` timing, enable profile, refclk lateness), on the netlists of 02:38 to 03:23 UTC (`signoff sim build/dev/agree.toml compare --corner C -j 1`, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| lock phase, ps | -3.17 | -1.69 | -7.53 |
| phase step, ps | 7.50 | 5.82 | 11.72 |
| fitted Kvco / model Kvco, MHz/V | 351.5 / 349.1 | 347.8 / 347.1 | 380.6 / 380.6 |
| refclk 20 to 80% rise, ps | 45.0 | 54.4 | 38.1 |
| `clk2g` after refclk in lock, ps | 498 (2 ps before) | 325 | 425 |
| model kd at code 8, fC/ps | 1.002 | 0.880 | 1.481 |
| first four pulse gains after `ss_en` | 0.01, 0.86, 0.79, 0.98 | 0.01, 0.56, 0.86, 0.96 | 0.01, 0.48, 0.65, 1.11 |
| refclk lateness at the first sample, ps | 0.26 | 1.28 | -0.32 |
| phase step settling, transistors / model, ns | 65.7 / 71.1 | 62.7 / 69.6 | 55.7 / 63.3 |
| `phase_settle_err_pct` | 8.1 | 11.0 | 13.5 |
| phase step overshoot, transistors / model, % | 1.60 / 1.63 | 0.71 / 0.69 | 3.36 / 3.53 |
| `phase_overshoot_err_pct` | 2.3 | 2.7 | 5.0 |
| frequency step settling, transistors / model, ns | 68.0 / 65.3 | 69.4 / 64.3 | 42.1 / 46.9 |
| `freq_settle_err_pct` | 3.9 | 7.3 | 11.4 |
| frequency step overshoot, transistors / model, % | 8.99 / 8.68 | 7.08 / 6.59 | 8.64 / 9.19 |
| `freq_overshoot_err_pct` | 3.5 | 7.0 | 6.4 |
| CPU, min (model blocks / fit / placement / closed) | 10.87 (3.06 / 1.62 / 0.58 / 5.61) | 10.62 (3.18 / 1.61 / 0.56 / 5.27) | 12.09 (3.82 / 1.75 / 0.60 / 5.92) |

The bench still costs more than its 8 CPU minutes. The closed run alone takes 5.3 to 5.9 minutes (221 500 steps of 5 ps), and the band and tail runs of the model 2.0 to 2.6.

The earlier runs below predate these changes.

| figure | tt (21:37 netlist, first sspd) | ss (21:50 sspd) | ff (21:50 sspd) |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| lock phase, ps | -4.73 | -1.87 | -7.55 |
| phase step, ps | 9.16 | 6.00 | 11.75 |
| band | 3 | 3 | 4 |
| fitted Kvco / model Kvco, MHz/V | 312.9 / 325.9 | 334.2 / 281.7 | 369.9 / 341.0 |
| phase step settling, transistors / model, ns | 177.5 / 162.1 | 65.2 / 93.7 | 57.2 / 57.6 |
| `phase_settle_err_pct` | 8.7 | 43.7 (missed) | 0.7 |
| phase step overshoot, transistors / model, % | 6.95 / 0.55 | 0.68 / 0.60 | 3.43 / 4.04 |
| `phase_overshoot_err_pct` | 92.1 (before the pair average) | 12.6 (0.09 points) | 17.9 (0.61 points) |
| frequency step settling, transistors / model, ns | 160.6 / 130.8 | 71.8 / 82.4 | 43.7 / 52.3 |
| `freq_settle_err_pct` | 18.5 | 14.8 | 19.6 |
| frequency step overshoot, transistors / model, % | 6.79 / 10.94 | 7.25 / 7.84 | 8.90 / 9.81 |
| `freq_overshoot_err_pct` | 61.2 (40-cycle record) | 8.1 (0.59 points) | 10.3 (0.91 points) |
| CPU, min | 10.4 | 12.0 | 13.9 |

The tt run predates two changes: the pair average and the 64-cycle frequency record. It also used the first sspd (0.53 fC/ps at code 8 against 1.22 fC/ps after the rescale), so its loop was slow. It is not a figure of the present design. Both benches cost more than their plan budgets (8 and 3 CPU minutes). About 4 minutes of compare are the model's own block runs.

At ss the model's Kvco is 16% below the fitted one, and its phase step settles 44% later than the transistors'. The model reads Kvco from runs of 16 ns, inside the 30 ns that the varactor gate bias takes to settle. The fitted value (50 ns levels) agrees with the 342 MHz/V that the ten_cycles pump-off runs give at ss.

### ten_cycles

The bench as described above, run one corner at a time with `signoff sim` on a configuration that includes `signoff/rastank.toml` unchanged. The tt run used the netlist of 02:58, ss that of 03:02 and ff that of 02:51.

| figure | tt | ss | ff |
|---|---|---|---|
| `count` | 32 | 32 | 32 |
| `sign_ok` | 1 | 1 | 1 |
| start phase, +5 / -5 run, ps | -0.85 / -12.46 | 0.30 / -9.07 | 0.46 / -9.23 |
| phase move over ten cycles, ps | -7.72 / +3.11 | +4.13 / +11.06 | -18.72 / -9.66 |
| vtune move, mV | +1.24 / +2.00 | -1.29 / -0.60 | +2.99 / +3.67 |
| C1 node move, uV | +91 / +279 | -87 / +21 | +281 / +513 |
| first guess, GHz at 0.83 V | 4.0022 | 3.9542 | 4.0423 |
| second pump-off run, GHz at V | 3.9999 at 0.8240 | 3.9973 at 0.9554 | 3.9946 at 0.7141 |
| Kvco used, MHz/V | 365 (loop bench's) | 343.1 | 411.2 |
| lock vtune preset, V | 0.8243 | 0.9634 | 0.7271 |
| CPU, min | 4.45 | 4.18 | 4.63 |

Both runs of a corner move the same way in part. At ss both phase errors rise and at ff both fall, so the lock phase on transistors lies above both starts at ss and below both at ff, and the offsets are placed about the tt lock phase (-5.5 ps) only. The vtune moves share +1.6 mV at tt and +3.3 mV at ff. At tt the preset was within 0.1 MHz, so most of that is the tank's own frequency fall after start. At ff the secant spans 0.83 to 0.71 V, where Kvco falls with vtune, so the preset was about 1 MHz low as well. The sign test compares the two runs, and the difference between them (0.7 to 0.8 mV of vtune for 10 ps) is the loop's correction.

Before this version the first pump-off run at ff lost its `.ic` (see the operating point note above), so the closed runs started 82 to 92 ps from the lock phase and one cycle counted 33. With every block on transistors, two pump-off runs of 104.5 ns and two closed runs of 187.5 ns, the bench cost 13.4 to 18.8 CPU minutes a corner.
