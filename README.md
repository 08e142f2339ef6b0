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

Every figure below comes from the CI run on a clean clone of commit 0d834e8 (`.ci/run`, `make test`), from the schematic (kit devices with junction areas and estimated wire loads) or from the sampled model with parameters that its bench simulated at the same corner. The detector and pump are the redesigned ones, still on the schematic. Nothing is drawn or extracted yet. Jitter is an estimate. Rows that miss stand in `signoff/pending` with their cause.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)
![phase noise by source](doc/img/phase_noise.png)

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band union, -40 / 125 C (GHz) | 3.90 to 4.10 | 3.559-4.439 / 3.544-4.428 | 3.503-4.377 / 3.492-4.364 | 3.636-4.467 / 3.616-4.454 | schematic, `vco` |
| least band overlap (%) | at least 30 | 68.6 | 57.4 | 72.4 | schematic, `vco` |
| largest voltage across a tank device (V) | at most 1.98 | 1.892 | 1.892 | 1.956 | schematic, `vco` |
| frequency change 50 to 200 ns after start, worse of -40 and 125 C (MHz) | at most 0.1 | **0.190** | **0.284** | **0.190** | schematic, `vco` |
| lock from reset (us) | at most 12 | 8.30 | 9.07 | 8.20 | model |
| worst bandwidth over every acquisition and a -40 to 125 C ramp (MHz) | 3 to 6 | 4.11 | **2.77** | 5.49 | model |
| worst peaking (dB) | at most 1.5 | 0.67 | 0.80 | 0.80 | model |
| integrated jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.151 | | | model, estimate |
| reference spur, worst line at 62.5 MHz times 1 to 4 (dBc) | at most -40 (-45 stretch) | -54.1 | -52.1 | -53.6 | schematic, `spur` (the specification asks for the extracted detector) |
| static phase error, mean less and plus 3 sigma of 20 samples, worst case (ps) | -10 to 10 | **+7.9 to +19.4** | **+9.2 to +21.3** | **+11.0 to +22.2** | schematic, `offset` (the specification asks for the extracted detector) |
| static phase error over 100 seeds, mean less and plus 3 sigma (ps) | -10 to 10 | **+6.0 to +21.6** | **+6.8 to +23.6** | | schematic, `make offset-population` (outside CI) |
| power of the whole IP in lock (mW) | at most 36 | 20.91 | | | schematic, `loop` |
| lock of the full transistor loop | locked | 1 | 1 | 1 | schematic, `loop` |
| settling run with fitted oscillator locks | locked | 1 | 1 | 1 | schematic, `compare` |
| oscillator cycles in each of ten reference cycles | exactly 32 | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction towards the balance point | 1 | 1 | 1 | 1 | schematic, `ten_cycles` |
| phase step settling, model against transistors (%) | at most 20 | 2.1 | 7.8 | 3.0 | `compare` |
| phase step overshoot, model against transistors (%) | at most 20 | 0.3 | **27.4** | 3.5 | `compare` |
| frequency step settling, model against transistors (%) | at most 20 | 5.7 | 13.9 | 2.3 | `compare` |
| frequency step overshoot, model against transistors (%) | at most 20 | 7.6 | 14.3 | 2.1 | `compare` |
| failed cases of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, `logic` |

Figures in bold miss their limit. The full transistor loop locked at every corner, from the bench's per-corner start tables, in closed runs of 0.32 / 0.32 / 0.30 us at tt / ss / ff. It started 10.9 / 7.7 / 10.7 ps from its final phase and held 33 / 32 / 31 reference cycles within 2 ps, with 32 oscillator cycles in each. The redesigned detector meets its hold-node slope (7.5 to 8.9 mV/ps), settling, pulse width, net charge and leakage rows, but misses its transfer over corners, its nominal zero over temperature and its offset budget, and its static phase error mean sits near +14 to +17 ps, which the 125 C case sets. Run with 100 seeds outside CI (`make offset-population`), the static phase error is +13.8 ps mean and 2.61 ps sigma at tt and +15.2 and 2.81 ps at ss. The worst bandwidth misses 3 MHz at ss (2.77 MHz at the cold end of the temperature ramp), and re-centring the pump's gain cannot fix it, because the cases span 1.98 to 1 (`doc/failures.md`). The detector's own rows are in `doc/notes/sspd.md` and `doc/datasheet.md`, and every miss is in `signoff/pending`.

The CI run took 34.4 minutes on 8 cores and ended SIGNOFF OPEN, every failure on the pending list: the spec rows 29.5 minutes, the planted faults 4.6. The three transistor loops run on KLU, are dispatched 12 to 13 minutes in and set the end of the spec rows (15.3 / 14.4 / 15.7 CPU minutes). The run before it, of 39d56a4 with the same benches but the model's filter and helper runs after the detector's, took 39.7 minutes (spec rows 32.9, faults 6.6), so the machine's speed alone moves CI by several minutes: seven copies of one of the model's oscillator decks beside an eighth ngspice run each took 1.4 to 2.0 times as long as one alone, and the same deck alone took 6.2 to 15.4 s at different times of one session with nothing else running. The model bench gives each block run a deck and each acquisition a process of its own, which shortens the planted R1 fault's reruns of that bench but takes more than its one core for a few minutes. `tools/bench_times.py` prints the time of every bench and corner at the end of `make test`.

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
