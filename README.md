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

Every figure below comes from the CI run on a clean clone of commit e98eb21 (`.ci/run`, `make test`), from the schematic (kit devices with junction areas and estimated wire loads) or from the sampled model with parameters that its bench simulated at the same corner. The detector's switch gates are driven by a stronger `refclkb` driver in the reference buffer, and the pump is built of equal low-Vt units. Nothing is drawn or extracted yet. Jitter is an estimate. Rows that miss stand in `signoff/pending` with their cause. The plots were drawn from earlier runs and were not redrawn for this circuit.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)
![phase noise by source](doc/img/phase_noise.png)

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band union, -40 / 125 C (GHz) | 3.90 to 4.10 | 3.560-4.441 / 3.545-4.428 | 3.504-4.380 / 3.493-4.364 | 3.637-4.469 / 3.617-4.454 | schematic, `vco` |
| least band overlap (%) | at least 30 | 68.6 | 57.4 | 72.4 | schematic, `vco` |
| largest voltage across a tank device (V) | at most 1.98 | 1.892 | 1.892 | 1.948 | schematic, `vco` |
| frequency change 50 to 200 ns after start, worse of -40 and 125 C (MHz) | at most 0.1 | **0.194** | **0.221** | **0.197** | schematic, `vco` |
| lock from reset (us) | at most 12 | 8.33 | 8.94 | 8.57 | model |
| worst bandwidth over every acquisition and a -40 to 125 C ramp (MHz) | 3 to 6 | 4.08 | **2.64** | 5.45 | model |
| worst peaking (dB) | at most 1.5 | 0.67 | 0.72 | 0.84 | model |
| integrated jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.151 | | | model, estimate |
| reference spur, worst line at 62.5 MHz times 1 to 4 (dBc) | at most -40 (-45 stretch) | -56.4 | -57.5 | -57.4 | schematic, `spur` (the specification asks for the extracted detector) |
| static phase error, mean less and plus 3 sigma of 20 samples, worst case (ps) | -10 to 10 | -7.4 to +8.6 | **-6.5 to +10.3** | **-10.6 to +10.6** | schematic, `offset` (the specification asks for the extracted detector) |
| static phase error over 100 seeds, mean less and plus 3 sigma (ps) | -10 to 10 | -6.3 to +8.3 | -4.8 to +9.2 | | schematic, `make offset-population` (outside CI) |
| power of the whole IP in lock (mW) | at most 36 | 21.25 | | | schematic, `loop` |
| lock of the full transistor loop | locked | 1 | 1 | 1 | schematic, `loop` |
| settling run with fitted oscillator locks | locked | 1 | 1 | 1 | schematic, `compare` |
| oscillator cycles in each of ten reference cycles | exactly 32 | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction towards the balance point | 1 | 1 | 1 | 1 | schematic, `ten_cycles` |
| phase step settling, model against transistors (%) | at most 20 | 2.5 | 17.3 | 4.9 | `compare` |
| phase step overshoot, model against transistors (%) | at most 20 | 8.7 | 7.6 | 1.4 | `compare` |
| frequency step settling, model against transistors (%) | at most 20 | 4.5 | 0.0 | 5.5 | `compare` |
| frequency step overshoot, model against transistors (%) | at most 20 | 1.0 | 0.8 | 5.0 | `compare` |
| failed cases of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, `logic` |

Figures in bold miss their limit. The full transistor loop locked at every corner from the bench's per-corner start tables, in closed runs of 0.32 / 0.32 / 0.30 us at tt / ss / ff. It started 10.1 / 10.0 / 10.5 ps from its final phase (+0.14 / +1.13 / +1.23 ps) and held 34 / 32 / 29 reference cycles within 2 ps, with 32 oscillator cycles in each. With the mended bias start-up (CI run of 15a29ab) tt and ss read the same, and ff started 11.2 ps from a final phase of +1.20 ps and held 29 cycles, at 21.25 / 19.09 / 24.30 mW. With the switch gates falling in 16.5 to 26.6 ps, the static phase error's mean came down from +13.7 / +15.3 / +16.6 ps to +0.56 / +1.88 / -0.01 ps, and the row now meets at tt. Its spread (sigma 2.67 / 2.79 / 3.52 ps over 20 samples) is the pump's offset, which misses at ss and ff. The detector's own rows for gain times R1, the code law, settling against the static charge, transfer, nominal zero and offset, and the buffer's gate skew, miss at some corners or temperature ends, with their figures in `signoff/pending`. The worst bandwidth misses 3 MHz at ss (2.64 MHz, one acquisition at 125 C that takes trim code 6), now with the detector's charge against phase measured at -40, 27 and 125 C. The detector's own rows are in `doc/notes/sspd.md` and `doc/datasheet.md`.

The bias generator starts from supply ramps of 10 ns, 1 us and 20 us and with `en` rising after the supply, at tt, ss and ff, at 1.71 and 1.89 V and at -40 and 125 C (`bias` bench, `signoff sim`, schematic), and the row `bias_start` holds that in CI at 1.71 V and -40 C. Its outputs span 33.4 to 84.1 uA over those points, against 50 uA within 20% (`signoff/pending`). The oscillator bench feeds its tail and buffers from ideal 50 uA sources. A working copy of it fed from `bias` as in the analog top gave a band union of 3.494 to 4.411 GHz at ss, 1.71 V and -40 C, with at least 60.7% band overlap (schematic, read from that copy's vtune 0.5 and 1.3 V runs with the bench's own reductions).

Both CML buffers toggle from the tank in the IP during the band search (band 3, tail code 4, every block on the tank, the bias cell feeding them) at tt, ss and ff, at ss and -40 C at 1.71 and 1.89 V, at tt and 1.71 V and at tt and -40 C (`clock` bench, `signoff sim`, schematic), with the tank at 0.211 to 0.348 V peak. The buffer has a second CML pair ahead of its AC-coupled inverters, low-threshold first inverters and no cross-coupled pairs. At tt its testbench gives a 37.4 ps rise, 51.5% duty, 7.5 fF on the tank and 5.73 / 4.46 mW for the ADC and divider instances. Over the corners and both ends of supply and temperature its duty spans 46.5 to 53.4% and its edges reach 47.7 ps, against 50 +- 3% and 40 ps (`signoff/pending`).

On the host of the CI run of 8d804e4 the large decks ran two to three times slower, and that run took 86 minutes on 8 cores with 485.8 minutes of bench time, ending SIGNOFF OPEN with every time-out tripled (`patience = 3`). The CI run of e98eb21 took 37.6 minutes on 8 cores and ended SIGNOFF OPEN, every failure on the pending list: the spec rows 32.4 minutes and the planted faults 5.0. That is over the 35 minutes aimed at. The detector bench now runs at both temperature ends (its gain, code and settling transients alone there), the reference buffer has a bench of its own, the offset bench adds a nominal run at each end, the model bench measures the detector at three temperatures, and every bench that carries the detector simulates 100 more devices. The oscillator bench's raw files shrank from about 511 MB to 1.1 MB a job, with the same figures (`signoff sim` at tt before and after the change, schematic). `tools/bench_times.py` prints the time of every command bench and corner at the end of `make test` (209 minutes of bench time in this run, wall time beside the other benches, over the budget of about 200 and listed in `signoff/pending`).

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
