# Rastank

Rastank is a 4.000 GHz sub-sampling PLL for SKY130 at 1.8 V that clocks the high-speed ADC of a mixed-signal receiver. It multiplies a 125 MHz reference by 32. The oscillator is an NMOS cross-coupled pair on a transformer-coupled dual LC tank, and in lock a sub-sampling detector samples that tank directly on the reference edge, so no divider noise reaches the output. An integer-N helper loop acquires frequency and is then switched off.

```
 refin ─► refbuf ─┬─ refclk ──────────────► sspd (sampler, dummy, pulser, gm pump) ──┐
 (50 Ω)           │                           ▲ clk2g (pulse = 2 periods)             │
                  ├─ refclk ─► pfd ◄─ div16 ◄─┴─ tspc2 ◄─ cml2cmos (div) ◄─┐          │
                  │             └─► helpcp (dead zone, fired, slip, preset) ┼─ vtune ◄─┴─ lpf
                  └─ refclk ─► tspc2 ─► lclk 62.5 MHz ─► logic              │
                                                                            vco ─► cml2cmos ─► clkp/clkn (ADC)
            div16 ─► tspc2 ─► fdiv 62.5 MHz ─► logic counter                │
                            ampdet ◄─────────────────────────────────────────┘
```

## Results

Every figure below comes from the CI run on a clean clone of commit 2a07a8a (`.ci/run`, `make test`), which carries the output buffers with the second CML pair. Every figure that it and the CI run of a530e2a both printed is the same in both. Figures are from the schematic (kit devices with junction areas and estimated wire loads) or from the sampled model with parameters that its bench simulated at the same corner. The detector's switch gates are driven by a stronger `refclkb` driver in the reference buffer, and the pump is built of equal low-Vt units. Nothing is drawn or extracted yet. Jitter is an estimate. Rows that miss stand in `signoff/pending` with their cause. The plots were drawn from earlier runs and were not redrawn for this circuit.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)
![phase noise by source](doc/img/phase_noise.png)

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band union, -40 / 125 C (GHz) | 3.90 to 4.10 | 3.560-4.442 / 3.545-4.429 | 3.505-4.381 / 3.493-4.365 | 3.638-4.470 / 3.617-4.455 | schematic, `vco` |
| least band overlap (%) | at least 30 | 68.6 | 57.4 | 72.4 | schematic, `vco` |
| largest voltage across a tank device (V) | at most 1.98 | 1.891 | 1.892 | 1.956 | schematic, `vco` |
| frequency change 50 to 200 ns after start, worse of -40 and 125 C (MHz) | at most 0.1 | **0.123** | **0.309** | **0.233** | schematic, `vco` |
| lock from reset (us) | at most 12 | 8.27 | 9.03 | 8.02 | model |
| worst bandwidth over every acquisition and a -40 to 125 C ramp (MHz) | 3 to 6 | 4.09 | 3.45 | 5.45 | model |
| worst peaking (dB) | at most 1.5 | 0.67 | 0.61 | 0.84 | model |
| integrated jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.155 | | | model, estimate |
| reference spur, worst line at 62.5 MHz times 1 to 4 (dBc) | at most -40 (-45 stretch) | -56.7 | -57.3 | -57.1 | schematic, `spur` (the specification asks for the extracted detector) |
| static phase error, mean less and plus 3 sigma of 20 samples, worst case (ps) | -10 to 10 | -7.4 to +8.6 | **-6.5 to +10.3** | **-10.6 to +10.6** | schematic, `offset` (the specification asks for the extracted detector) |
| static phase error over 100 seeds, mean less and plus 3 sigma (ps) | -10 to 10 | -6.3 to +8.3 | -4.8 to +9.2 | | schematic, `make offset-population` (outside CI) |
| power of the whole IP in lock (mW) | at most 36 | 21.62 | | | schematic, `loop` |
| lock of the full transistor loop | locked | 1 | 1 | 1 | schematic, `loop` |
| settling run with fitted oscillator locks | locked | 1 | 1 | 1 | schematic, `compare` |
| oscillator cycles in each of ten reference cycles | exactly 32 | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction towards the balance point | 1 | 1 | 1 | 1 | schematic, `ten_cycles` |
| phase step settling, model against transistors (%) | at most 20 | 2.4 | 17.1 | 4.8 | `compare` |
| phase step overshoot, model against transistors (%) | at most 20 | 8.9 | 7.5 | 1.4 | `compare` |
| frequency step settling, model against transistors (%) | at most 20 | 4.6 | 0.0 | 5.6 | `compare` |
| frequency step overshoot, model against transistors (%) | at most 20 | 1.1 | 0.9 | 4.9 | `compare` |
| failed cases of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, `logic` |

Figures in bold miss their limit. The full transistor loop locked at every corner from the bench's per-corner start tables, in closed runs of 0.32 / 0.32 / 0.30 us at tt / ss / ff. It started 10.9 / 10.4 / 9.3 ps from its final phase (+0.40 / +2.12 / +1.79 ps) and held 34 / 31 / 28 reference cycles within 2 ps, with 32 oscillator cycles in each, at 21.62 / 19.33 / 25.38 mW. With the switch gates falling in 16.5 to 26.6 ps, the static phase error's mean came down from +13.7 / +15.3 / +16.6 ps to +0.56 / +1.88 / -0.01 ps, and the row now meets at tt. Its spread (sigma 2.67 / 2.79 / 3.52 ps over 20 samples) is the pump's offset, which misses at ss and ff. The detector's own rows for gain times R1, the code law, settling against the static charge, transfer, nominal zero and offset, and the buffer's gate skew, miss at some corners or temperature ends, with their figures in `signoff/pending`. The worst bandwidth is 3.45 MHz at ss (the -40 to 125 C ramp at -18 C, trim code 5), inside 3 to 6 MHz at every corner, with the detector's charge against phase measured at -40, 27 and 125 C. The model bench simulates the detector with the CML buffer and divide-by-2 that make `clk2g`, and with the buffer's second pair the ss figure moved from 2.64 MHz (acquisition 3 at 125 C, trim code 6, which now reads 3.83 MHz). The cause of that move was not examined. The detector's own rows are in `doc/notes/sspd.md` and `doc/datasheet.md`.

The bias generator starts from supply ramps of 10 ns, 1 us and 20 us and with `en` rising after the supply, at tt, ss and ff, at 1.71 and 1.89 V and at -40 and 125 C (`bias` bench, `signoff sim`, schematic), and the row `bias_start` holds that in CI at 1.71 V and -40 C. Its outputs span 33.4 to 84.1 uA over those points, against 50 uA within 20% (`signoff/pending`). The oscillator bench feeds its tail and buffers from ideal 50 uA sources. A working copy of it fed from `bias` as in the analog top gave a band union of 3.494 to 4.411 GHz at ss, 1.71 V and -40 C, with at least 60.7% band overlap (schematic, read from that copy's vtune 0.5 and 1.3 V runs with the bench's own reductions).

Both CML buffers toggle from the tank in the IP during the band search (band 3, tail code 4, every block on the tank, the bias cell feeding them) at tt, ss and ff, at ss and -40 C at 1.71 and 1.89 V, at tt and 1.71 V and at tt and -40 C (`clock` bench, CI run of 2a07a8a, schematic), with the tank at 0.211 to 0.348 V peak. The buffer has a second CML pair ahead of its AC-coupled inverters, low-threshold first inverters and no cross-coupled pairs. At tt its testbench gives a 37.4 ps rise, 51.5% duty, 7.5 fF on the tank and 5.73 / 4.46 mW for the ADC and divider instances. Over the corners and both ends of supply and temperature its duty spans 46.5 to 53.4% and its edges reach 47.7 ps, against 50 +- 3% and 40 ps (`signoff/pending`).

The CI run of 2a07a8a took 44.7 minutes on 8 cores (spec rows 37.8, faults 6.6) with 243.1 minutes of bench time, of which the `clock` bench takes 18.0, and ended SIGNOFF OPEN, every failure on the pending list. The planted R1 fault is now caught by the bandwidth row, and every time-out is tripled (`patience = 3`). The CI run of a530e2a before it ended SIGNOFF FAIL on one run, the oscillator bench at ff and -40 C, whose log held an overflow message of the varactor model ("1.15448e+308, 8 out of range for *") on a rejected Newton step of its operating point, which the bench's ngspice wrapper did not yet pass. On the host of the CI run of 8d804e4 the large decks ran two to three times slower, and that run took 86 minutes with 485.8 minutes of bench time. The CI run of e98eb21 took 37.6 minutes on 8 cores and ended SIGNOFF OPEN, every failure on the pending list: the spec rows 32.4 minutes and the planted faults 5.0. That is over the 35 minutes aimed at. The detector bench now runs at both temperature ends (its gain, code and settling transients alone there), the reference buffer has a bench of its own, the offset bench adds a nominal run at each end, the model bench measures the detector at three temperatures, and every bench that carries the detector simulates 100 more devices. The oscillator bench's raw files shrank from about 511 MB to 1.1 MB a job, with the same figures (`signoff sim` at tt before and after the change, schematic). `tools/bench_times.py` prints the time of every command bench and corner at the end of `make test` (209 minutes of bench time in this run, wall time beside the other benches, over the budget of about 200 and listed in `signoff/pending`).

## Tools

The project needs these on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, and the SKY130 PDK under `$PDK_ROOT`.
- Icarus Verilog (`iverilog`, `vvp`) for the control logic's reset test and its cocotb bench.
- Python 3.11 with the packages in `requirements.txt`. Raw files are read by the project's own reader (`rastank/raw.py`), so no raw-file package is needed.

## Use

Two commands do all the set-up on a fresh machine and run the work:

```
make loop    # transistor loop and oscillator at tt; writes doc/img/lock_transient.png and doc/img/tuning.png
make test    # what CI runs: unit tests, then signoff run, the pending list and the bench times
```

Other targets:

| target | what it runs |
|---|---|
| `make blocks` | every block bench in `bench/*_tb.sp` at tt, in `build/blocks/` |
| `make stages` | the loop with behavioural oscillator, dividers and detector swapped in, stage by stage |
| `make loop-corners` | the transistor loop at ss and ff alone (about 13 to 19 CPU minutes each; `make test` runs them too) |
| `make model-sweeps` | the design review's sweeps on the sampled model, from the model bench's run folders (`MODEL_RUN`), results in `doc/model.md` |
| `make offset-population` | the offset bench with 100 seeds at tt and ss, mean and 3 sigma |

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `rastank.spice` |
| `bench/` | block testbenches, the command benches (`vco`, `loop`, `model`, `compare`, `ten_cycles`, `spur`, `offset`, `logic`), and behavioural stand-ins in `bench/behavioural/` |
| `rtl/` | the control logic, `rastank_ctrl.sv` |
| `model/` | the sampled z-domain model, its block measurements, the jitter estimate and the design review's sweeps |
| `rastank/` | raw-file reader, measurements, step and spectrum reductions, ngspice runner and deck helpers |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | unit tests, the logic's cocotb bench and reset test in `tests/logic/`, planted faults in `tests/faults/`; inputs the project writes itself are in `tests/cases/` |
| `doc/` | datasheet, design review, design failures, the logic and model notes, block notes and plots |
