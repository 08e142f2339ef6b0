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

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads), and nothing is drawn or extracted yet. Jitter, spur, static phase error, lock at the slow and fast corners and the model rows are not measured yet, and stand in `signoff/pending` with every other open item.

![lock transient](doc/img/lock_transient.png)
![tuning curves](doc/img/tuning.png)

| figure | value | source and run |
|---|---|---|
| lock from preset codes, transistor loop at tt | met: started 8.9 ps from its final phase, inside 2 ps of it from 0.08 us, last 25 reference cycles within 0.70 ps with 0.21 ps of drift, 32 oscillator cycles in each | schematic, `loop` bench at tt, CI run |
| power of the whole IP in lock | 19.0 mW (limit 36, met) | schematic, `loop` bench at tt, last 25 reference cycles, CI run |
| band union at -40 / 125 C, tt | 3.587 to 4.507 / 3.577 to 4.480 GHz | schematic, `vco` bench at tt, CI run |
| band union at -40 / 125 C, ss | 3.539 to 4.445 / 3.527 to 4.423 GHz | schematic, `vco` bench at ss, CI run |
| band union at -40 / 125 C, ff | 3.659 to 4.522 / 3.644 to 4.496 GHz | schematic, `vco` bench at ff, CI run |
| least band overlap (tt, ss, ff) | 70.1, 58.2, 73.7 % (limit 30) | schematic, `vco` bench, CI run |
| largest voltage across a tank device (tt, ss, ff) | 1.854, 1.811, 1.912 V (limit 1.98) | schematic, `vco` bench over all its runs, CI run |

The `loop` bench at tt took 20.1 minutes of CPU alone (`signoff sim`) and 25.3 minutes in the CI run beside the other benches: two pump-off runs of 200 ns that set the vtune preset and the reference phase, then the closed run of 0.5 us (119,120 time steps of 5 ps at most). Its `minutes` is 90, to leave room for the slower steps seen when CI runs every bench side by side. The whole CI run on a clean clone took 25.4 minutes and ended SIGNOFF OPEN. The bring-up stages with behavioural stand-ins are in `doc/datasheet.md`.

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
