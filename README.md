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

Every figure below comes from the CI run on a clean clone of commit 0f399d4 (`make test`), whose circuits, benches and model this revision carries unchanged, from the schematic (kit devices with junction areas and estimated wire loads) or from the sampled model with parameters that its bench simulated at the same corner. Nothing is drawn or extracted yet. Jitter is an estimate. Rows that miss stand in `signoff/pending` with their cause.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)
![phase noise by source](doc/img/phase_noise.png)

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band union, -40 / 125 C (GHz) | 3.90 to 4.10 | 3.584-4.490 / 3.569-4.481 | 3.533-4.437 / 3.521-4.424 | 3.658-4.507 / 3.639-4.498 | schematic, `vco` |
| least band overlap (%) | at least 30 | 68.7 | 57.5 | 72.2 | schematic, `vco` |
| largest voltage across a tank device (V) | at most 1.98 | 1.892 | 1.892 | 1.932 | schematic, `vco` |
| frequency change 50 to 200 ns after start, worse of -40 and 125 C (MHz) | at most 0.1 | **0.179** | **0.208** | **0.172** | schematic, `vco` |
| lock from reset (us) | at most 12 | 8.35 | 8.99 | 8.69 | model |
| bandwidth after trim (MHz) | 3 to 6 | 5.10 | 5.29 | 5.91 | model |
| peaking (dB) | at most 1.5 | 0.58 | 0.42 | 0.68 | model |
| integrated jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.178 | | | model, estimate |
| reference spur, worse of 45 and 55% refclk duty (dBc) | at most -40 (-45 stretch) | -42.3 | -49.9 | -41.0 | schematic, `spur` (the specification asks for the extracted detector) |
| static phase error, mean and 3 sigma of 20 samples (ps) | -10 to 10 | **-11.6** | **-14.9** | **-13.8** | schematic, `offset` (the specification asks for the extracted detector) |
| power of the whole IP in lock (mW) | at most 36 | 20.67 | | | schematic, `loop` |
| lock of the full transistor loop | locked | 1 | | | schematic, `loop` |
| settling run with fitted oscillator locks | locked | 1 | 1 | 1 | schematic, `compare` |
| oscillator cycles in each of ten reference cycles | exactly 32 | 32 | 32 | 32 | schematic, `ten_cycles` |
| correction in the right direction | 1 | 1 | 1 | 1 | schematic, `ten_cycles` |
| phase step settling, model against transistors (%) | at most 20 | 8.0 | 10.9 | 13.7 | `compare` |
| phase step overshoot, model against transistors (%) | at most 20 | 1.8 | 3.9 | 4.2 | `compare` |
| frequency step settling, model against transistors (%) | at most 20 | 3.8 | 6.9 | 10.9 | `compare` |
| frequency step overshoot, model against transistors (%) | at most 20 | 3.4 | 6.6 | 6.2 | `compare` |
| failed cases of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, `logic` |

Figures in bold miss their limit. The full transistor loop at tt started 7.76 ps from its final phase, was inside 2 ps of it from 0.048 us after `ss_en`, and held its last 25 reference cycles within 0.75 ps with 0.28 ps of drift and 32 oscillator cycles in each, in a closed run of 0.35 us. The reference spur now meets -40 dBc on the schematic at every corner, and sign-off judges it there, but the specification asks for it on the extracted detector and pump, so it stays open in `signoff/pending` until they are drawn. The project's own rows (detector pulse width, net charge and leakage, helper dead zone, flags and leakage, swing thresholds over supply) are in `doc/datasheet.md`.

The CI run took 26.4 minutes on 8 cores (`.ci/run` with an empty HOME, 1583 s), within the 35 minutes aimed at, and ended SIGNOFF OPEN with its three planted faults caught. The rows took 20.9 minutes and the fault reruns 5.3. The `loop` bench took 13.8 minutes of CPU and started 7.3 minutes into the run, behind the oscillator, model, spur and offset benches. An earlier CI run of the same circuits on commit c7ada63 printed the same figures and took 31.6 minutes, so bench CPU times vary by about 20% from run to run. `tools/bench_times.py` prints the time of every bench and corner at the end of `make test`.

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
| `make loop-corners` | the transistor loop at ss and ff alone (12 to 18 CPU minutes each; `make test` runs them too) |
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
