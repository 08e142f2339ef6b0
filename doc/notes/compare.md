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
3. One closed run. `ss_en` rises at 95.5 ns, after refbuf's input coupling has settled. The loop then settles from the phase step for 62 reference cycles (0.5 us), and the oscillator's free-running frequency steps by +0.8 MHz 0.2 ns after the next sample. The run goes on for 56 more cycles (0.45 us), past the slowest undershoot (about cycle 50 at ss). The fit, placement and closed runs solve with KLU, and a run that KLU fails or stops early is run again without it.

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
2. A pump-off run at the loop bench's lock vtune for the corner ends 1.5 ns after the first reference edge after `ss_en` would rise (31.5 ns), and reads the frequency over the last two cycles before it. The preset run is aimed at the target less the loop bench's frequency step at `ss_en` for the corner and at its lock phase. When the aim lies more than 10 MHz off (a corner the loop bench has no presets for), a second pump-off run at the vtune that Kvco predicts aims the next run.
3. A preset run at the predicted vtune raises `ss_en` at 31.5 ns with the detector's pump output on a source held at that vtune, while vtune floats on the filter, because the detector's sampler slows the tank by about 8 MHz as soon as `ss_en` rises. It reads the frequency over eight whole cycles from the close and the lock phase from a line of the held pump's charge a cycle against the sampled phase, from the third closed cycle on. The lock vtune follows from the preset frequency and the secant of the pump-off parts of the runs (or the corner's Kvco from the loop bench when they lie less than 20 mV apart).
4. When the sampled phase of step 3 spans more than 5 ps across its fit, or the fit gives no lock phase, the preset run is repeated once at the lock vtune, placed on the lock phase it read. A run that slides far reads a lock phase several ps from where the closed loop settles (4.6 ps at ff from a 16.7 ps slide). The lock phase of the last preset run is the balance point.
5. Two closed runs. `ss_en` rises at 31.5 ns, and each run lasts ten reference cycles and 1.5 ns from there. The reference delay puts the first closed sample 5 ps either side of the balance point, and moves by less than half a tank period either way.

The reference source runs from time zero (its delay is moved back by whole periods), so `refbuf` can start at its running bias.

Each run is paused after two steps, and vtune is compared with its `.ic`. When every operating-point method fails, ngspice falls back to a transient operating point that drops all initial conditions. At ff with every block on transistors that happened at 0.83 V (vtune came out at 0.532 V, the tank without its kick), while 0.82 and 0.84 V converged by source stepping. A run that misses stops there and is repeated from a vtune 0.3 mV higher, at most twice. Note that without the `.ic` the operating point does not converge at all, because vtune has no DC path.

| figure | meaning |
|---|---|
| `count` | the count farthest from 32 over both runs' twenty reference cycles (rising crossings of `vcop - vcon`) |
| `sign_ok` | 1 when vtune (mean over the last cycle against the cycle before closing), the charge on C1 and the phase error all move lower in the run with the later start, and both errors move towards the balance point from either side, apart by at least 0.3 of the start difference |
| `move_share` | the phase moves' difference over the start difference, with the sign that corrects |
| `balance_phase_ps` | the balance point, from the last preset run |

A comparison of the two runs alone lets any move they share cancel, so a drift that carries both errors the same way, or a balance point beyond both starts, would still read as a correction. The phase moves are therefore judged against the balance point as well. The tank frequency still falls by about 0.3 MHz over the first 100 ns after start, which both runs share. The static phase error has its own row in the offset bench.

## Results

Every figure below comes from the schematic, in the CI run on a clean clone of commit 0f399d4 (`make test`). CPU time is the bench's own `cpu_min`.

### compare

| figure | tt | ss | ff |
|---|---|---|---|
| `locked` | 1 | 1 | 1 |
| lock phase, ps | -3.20 | -1.74 | -7.54 |
| phase step, ps | 7.53 | 5.87 | 11.73 |
| band of the fit | 3 | 3 | 4 |
| fitted Kvco / model Kvco, MHz/V | 345.1 / 342.2 | 333.8 / 330.8 | 374.2 / 374.2 |
| refclk 20 to 80% rise, ps | 45.0 | 54.4 | 38.1 |
| `clk2g` after refclk in lock, ps | 498 (2 ps before) | 325 | 425 |
| model kd at code 8, fC/ps | 1.005 | 0.884 | 1.483 |
| first four pulse gains after `ss_en` | 0.01, 0.86, 0.79, 0.98 | 0.01, 0.56, 0.86, 0.96 | 0.01, 0.48, 0.65, 1.11 |
| `phase_settle_err_pct` | 8.0 | 10.9 | 13.7 |
| `phase_overshoot_err_pct` | 1.8 | 3.9 | 4.2 |
| `freq_settle_err_pct` | 3.8 | 6.9 | 10.9 |
| `freq_overshoot_err_pct` | 3.4 | 6.6 | 6.2 |
| CPU, min | 10.3 | 9.9 | 10.8 |

The bench still costs more than its 8 CPU minutes. In the CI run the closed run alone took 5.4 to 5.8 minutes (221 500 steps of 5 ps), the oscillator fit 1.8 to 2.0 and the model's band and tail runs 1.0 to 1.3.

The earlier runs of this bench, before the model took its Kvco from the fit, read the model's Kvco at ss 16% low from runs of 16 ns, inside the 30 ns that the varactor gate bias takes to settle, and its phase step settled 44% late (design failures, comparison benches).

### ten_cycles

These figures come from `signoff sim` at each corner on the schematic with the redesigned detector (runs `loop2/tc_tt`, `tc_ss` and `tc_ff`), not from a CI run.

| figure | tt | ss | ff |
|---|---|---|---|
| `count` | 32 | 32 | 32 |
| `sign_ok` | 1 | **0** | 1 |
| pump-off guess, GHz at V | 4.0087 at 0.945 | 4.0095 at 1.117 | 4.0083 at 0.820 |
| held-pump preset, tank step at the close, MHz | -8.66 | -9.34 | -8.49 |
| phase span of the first preset run, ps | 5.28 | 6.48 | 5.05 |
| preset runs | 2 | 2 | 2 |
| balance point, ps | 8.19 | 14.22 | 6.28 |
| start phase, +5 / -5 run, ps | 13.21 / 2.76 | 19.23 / 8.95 | 11.07 / 1.55 |
| phase move over ten cycles, ps | -3.94 / +6.09 | +0.22 / +7.78 | -4.94 / +4.72 |
| `move_share` | 0.96 | 0.74 | 1.02 |
| Kvco used, MHz/V | 359 | 298 | 406 |
| lock vtune preset, V | 0.9448 | 1.1165 | 0.8198 |
| CPU, min | 5.34 | 5.14 | 5.67 |

The count holds at every corner, and tt and ff correct from both sides of their balance points. At ss the phase test fails: both runs drift up by about 4 ps over the ten cycles, so the late run stays where it started, while vtune and the charge on C1 still move the right way. The tank keeps slowing for some cycles after `ss_en` rises (the preset read -9.34 MHz over its first eight cycles, against -8.42 MHz in the loop bench from the fourth cycle on), which the balance point read from cycles 2 to 7 does not see.

Every corner ran a second preset run, because the first slid 5.0 to 6.5 ps across its fit against the 5 ps allowed, and this keeps the bench near 5.3 CPU minutes against its 3.

With the first detector the bench read `sign_ok` 1 at every corner, with balance points of -0.75 / -0.19 / -6.20 ps and tank steps at the close of -0.71 / -0.10 / -1.67 MHz.
