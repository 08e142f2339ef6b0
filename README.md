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

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads), and nothing is drawn or extracted yet. Lock on transistors, jitter, spur, static phase error and the model rows are not met or not measured yet, and stand in `signoff/pending`.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)

| figure | value | source and run |
|---|---|---|
| lock from preset codes, transistor loop at tt | not met: 32 cycles a reference cycle at 3.99995 GHz, but inside 2 ps for 19 of the 40 cycles required (row `lock_typical`, pending) | schematic, `loop` bench at tt, CI run |
| phase error inside 2 ps from a 33 ps step | from 0.69 us, 7.5 ps spread over the last 40 cycles | schematic, `loop` bench at tt, CI run |
| power of the whole IP in lock | 18.3 mW (limit 36, met) | schematic, `loop` bench at tt, CI run |
| band union at -40 / 125 C, tt | 3.589 to 4.501 / 3.579 to 4.475 GHz | schematic, `vco` bench at tt |
| band union at -40 / 125 C, ss | 3.538 to 4.446 / 3.528 to 4.417 GHz | schematic, `vco` bench at ss |
| band union at -40 / 125 C, ff | 3.658 to 4.525 / 3.645 to 4.493 GHz | schematic, `vco` bench at ff |
| least band overlap (tt, ss, ff) | 69.5, 57.4, 73.7 % (limit 30) | schematic, `vco` bench |
| largest voltage across a tank device (tt, ss, ff) | 1.872, 1.811, 1.919 V (limit 1.98) | schematic, `vco` bench |

The `loop` bench at tt took 62 minutes of CPU (66 minutes of wall time in CI beside the other benches) for 170,013 time steps of the closed run (0.85 us), after two pump-off runs of 26 ns that set the vtune preset and the reference phase. Its `minutes` is 100. The whole CI run took 69 minutes. The bring-up stages with behavioural stand-ins are in `doc/datasheet.md`, and the plots in `doc/img/` were made from the CI run.

## Tools

The project needs these on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.
- ngspice 45, and the SKY130 PDK under `$PDK_ROOT`.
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

## Layout

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the analog top `rastank.spice` |
| `bench/` | block testbenches, the command benches `vco.py` and `loop.py`, and behavioural stand-ins in `bench/behavioural/` |
| `rastank/` | raw-file reader, measurements, ngspice runner and deck helpers |
| `signoff/` | sign-off configuration, the locked limits copy and the pending list |
| `tests/` | unit tests; inputs the project writes itself are in `tests/cases/` |
| `doc/` | datasheet, design review, design failures, block notes and plots |
