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

Every figure below comes from the CI run on a clean clone of this revision (`make test`), from the schematic (kit devices with junction areas and estimated wire loads) or from the sampled model with parameters that its bench simulated at the same corner. Nothing is drawn or extracted yet. Jitter is an estimate. Rows that miss stand in `signoff/pending` with their cause.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)
![phase noise by source](doc/img/phase_noise.png)

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| band union, -40 / 125 C (GHz) | 3.90 to 4.10 | 3.585-4.490 / 3.570-4.480 | 3.534-4.437 / 3.522-4.423 | 3.658-4.507 / 3.640-4.497 | schematic, `vco` |
| least band overlap (%) | at least 30 | 68.8 | 57.3 | 72.4 | schematic, `vco` |
| largest voltage across a tank device (V) | at most 1.98 | 1.917 | 1.891 | **1.991** | schematic, `vco` |
| frequency change 50 to 200 ns after start (MHz) | at most 0.1 | **0.33** | **0.25** | **0.39** | schematic, `vco` |
| lock from reset (us) | at most 12 | 8.51 | 8.89 | 8.71 | model |
| bandwidth after trim (MHz) | 3 to 6 | 4.61 | 4.44 | 5.51 | model |
| peaking (dB) | at most 1.5 | 0.62 | 0.48 | 0.71 | model |
| integrated jitter, 10 kHz to 40 MHz (ps rms) | at most 1.5 (1.2 stretch) | 0.174 | | | model, estimate |
| reference spur, worst duty (dBc) | at most -40 (-45 stretch) | -40.6 | -45.8 | **-38.8** | schematic, `spur` (row needs the extracted detector) |
| static phase error, mean and 3 sigma of 20 samples (ps) | -10 to 10 | **-11.8** | **-15.3** | **-13.8** | schematic, `offset` (row needs the extracted detector) |
| power of the whole IP in lock (mW) | at most 36 | 19.25 | | | schematic, `loop` |
| lock of the full transistor loop | locked | 1 | | | schematic, `loop` |
| settling run with fitted oscillator locks | locked | 1 | 1 | 1 | schematic, `compare` |
| oscillator cycles in each of ten reference cycles | exactly 32 | 32 | 32 | **33** | schematic, `ten_cycles` |
| correction in the right direction | 1 | 1 | 1 | **0** | schematic, `ten_cycles` |
| phase step settling, model against transistors (%) | at most 20 | 15.3 | **24.3** | 8.2 | `compare` |
| phase step overshoot, model against transistors (%) | at most 20 | **52.9** | **21.9** | **21.6** | `compare` |
| frequency step settling, model against transistors (%) | at most 20 | **24.9** | 0.4 | 9.5 | `compare` |
| frequency step overshoot, model against transistors (%) | at most 20 | 17.9 | 1.7 | 5.3 | `compare` |
| failed cases of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL, `logic` |

Figures in bold miss their limit. The full transistor loop at tt started 9.3 ps from its final phase, was inside 2 ps of it from 0.18 us, and held its last 25 reference cycles within 1.07 ps with 0.80 ps of drift and 32 oscillator cycles in each. The project's own rows (detector pulse width, net charge and leakage, helper dead zone, flags and leakage, swing thresholds over supply) are in `doc/datasheet.md`.

The CI run took 50 minutes on 8 cores (`.ci/run` with an empty HOME), against the 35 minutes aimed at, and ended SIGNOFF OPEN with its three planted faults caught. The `loop` bench took 27.4 minutes of CPU and started about 11 minutes into the run, behind the model and offset benches, and the fault reruns took 12 minutes after the rows. `tools/bench_times.py` prints the time of every bench and corner at the end of `make test`.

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
| `make loop-corners` | the transistor loop at ss and ff (over an hour each) |
| `make model-sweeps` | the design review's sweeps on the sampled model, results in `doc/model.md` |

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
