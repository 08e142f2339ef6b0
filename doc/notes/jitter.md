# Jitter estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The jitter of Rastank is therefore estimated from simulated sensitivities and small-signal device noise, source by source. Each source is turned into a timing density at the point where it enters the loop, shaped by the sampled closed loop of the model (`model.linear.transfer_functions`), and integrated from 10 kHz to 40 MHz. Every figure in this note is an estimate.

`model.noise.jitter_by_source(params, run_dir, corner)` runs every simulation at the corner it is given and takes the locked point (band, tail, trim, vtune, Kvco and detector gain) from `model.trim.lock_point`. CI runs it at tt only, from the model bench.

## Sources

| source | how it is simulated | enters the loop through |
|---|---|---|
| oscillator | impulse sensitivity from charge kicks in one transient, and the tank's noise current from `.noise` at 16 points of the cycle | h_vco |
| filter resistor | 4kT·R1 at the corner temperature, divided onto vtune by C1 and C2 (varactor load included), into Kvco | h_vco |
| reference buffer | each stage's output noise from `.noise` over its slope at the crossing, sampled once a reference cycle | h_ref |
| detector and pump | pump output current noise integrated over the 1 ns pulse, and the noise frozen on the hold caps, both over the detector gain | h_ref |
| output buffer | each stage's output noise over its slope at the rising edge of `clkp`, sampled once an oscillator cycle | none, it follows the loop |

h_ref takes a timing error at the detector input to the tank, and h_vco is one minus h_ref. All densities are single-sided, in s²/Hz of tank timing.

### Oscillator

The `vco` cell runs alone with the loads it has in the IP: both `cml2cmos` buffers, the `tspc2` divider, the `sspd` samplers and `ampdet`, with the ADC sampler gates and the estimated wiring. vtune is held through 1 kOhm at the locked value. The tank starts from 10 mV across it and is within 1% of its swing after about 4 ns. From 5 ns on, 16 triangular kicks of 20 fC (2.5 ps wide) push charge into `vcop` and out of `vcon`, six cycles apart and each a 16th of a cycle later in phase than the one before. The run uses 100 steps a cycle. With the same loop parameters (`LoopParams.typical`, tt), 24 kicks at 200 steps a cycle gave 0.0387 ps for the oscillator and 0.1703 ps in all, and 16 kicks at 100 steps gave the same to 0.03%.

The phase shift of each kick is read from the zero crossings of both directions. One straight line in the crossing count, with a step at the kick, is fitted to the three cycles before the kick and to the cycles from three cycles after it up to the next kick. The slow frequency drift of the tank thus drops out, and the swing has time to recover before the shift is read. The shifts against phase are fitted by a Fourier series up to the fourth harmonic, which gives the sensitivity Γ(φ)/q_max in rad/C.

For the noise, `vcop` and `vcon` are held by voltage sources at their values at 16 evenly spaced points of the cycle, and the noise of half the difference of the two source currents is read near 4 GHz. That is the short-circuit noise current of everything on the tank (coil and secondary losses, the cross-coupled pair with its tail, and the loads) at that operating point. The tank phase then walks with the cycle mean of the squared sensitivity times this current density, which is the method of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998) for white cyclostationary noise.

### Buffers

The reference buffer runs with its 0.8 V peak-to-peak sine through 50 Ohm and 2 pF of pad, and with the real `sspd`, `pfd` and `tspc2` on `refclk`, for 48 ns with a longest step of 8 ps. At 2 ps its share came out the same to 0.01% (0.1249 ps, tt). The output buffer is the ADC instance of `cml2cmos` in the oscillator run above. For the last rising output edge, the stages are walked back from the output, and for each stage we record its slope at its own crossing and the levels of its inputs at that instant. A copy of the cell with those inputs held at those levels then gives the stage's output noise from 1 kHz to 100 GHz. Holding the inputs keeps the noise of earlier stages, counted in their own term, out of the later ones. The 50 Ohm source noise belongs to the reference and is left out.

Each edge samples the stage noise once a cycle. Below half the edge rate the density is kept as it is, so flicker reaches the low offsets. Everything above folds into a white floor.

### Detector and pump

Two copies of `sspd` share one deck. In the first, the pulse is held on, vtune is held at the locked value, and the hold nodes sit at vcm, so the noise current into vtune and the transconductance from the differential hold voltage can both be read. In the second, the sampler tracks a quiet tank, and the integrated differential noise on the hold caps is the noise that the sample freezes. The charge noise is the pump noise through the 1 ns integrating window plus the frozen hold noise times the transconductance and the pulse width. The detector gain of the locked point turns both into timing.

## Results at tt

Schematic at tt, 1.8 V and 27 °C, with the loop parameters measured by `model.params.measure_params` in the same run. The run was `python3 -m model.noise --measured` as a command bench under `signoff sim` at tt, with every analog block in its cell list.

The loop at this point had R1 1.77 kOhm, C2 2.56 pF with the varactor load, Kvco 326 MHz/V in band 3 at vtune 0.807 V, and a detector gain of 1.31 fC/ps. The model puts that loop at a bandwidth of 4.81 MHz with 0.60 dB of peaking.

| source | integrated, 10 kHz to 40 MHz (ps rms) | one edge or cycle, all frequencies (ps rms) | plan budget (ps rms) |
|---|---|---|---|
| oscillator | 0.037 | | 0.35 |
| reference buffer | 0.128 | 0.343 an edge (first stage 0.340) | 0.35 |
| detector and pump | 0.098 | 0.241 pump and 0.079 hold noise, a cycle | 0.20 |
| filter resistor | 0.047 | | 0.25 |
| output buffer | 0.034 | 0.152 an edge (CML stage 0.134) | 0.20 |
| total, root sum of squares | 0.176 | | 0.62 |

Behind the oscillator row are an rms sensitivity of 5.82·10⁻⁴ rad/fC with a cycle mean of 9.0·10⁻⁷ rad/fC, and a tank noise current of 172 to 322 (pA)²/Hz over the cycle, largest at the zero crossings.

This run took 371 s of CPU, most of it in the block runs that measure the loop parameters. The estimate's own runs took 143 s in a second run at tt with the hand-set parameters of `LoopParams.typical()` (`python3 -m model.noise`, bandwidth 4.34 MHz, peaking 0.65 dB, detector gain 1.19 fC/ps). That run gave 0.177 ps in total (oscillator 0.039, reference buffer 0.124, detector and pump 0.105, filter resistor 0.049, output buffer 0.034).

![phase noise by source](../img/phase_noise.png)

The plot was made with `python3 tools/phase_noise_plot.py phase_noise.csv doc/img/phase_noise.png` from the CSV of that run.

The total is well inside the specification's 1.5 ps and the stretch row's 1.2 ps. Each source is inside its line of the plan's budget, both integrated and, for the buffers, as the rms of one edge.

## Checks

- Halving the kick to 10 fC moved the rms sensitivity by 0.2% (schematic, tt, the oscillator decks run directly with the sign-off ngspice settings), so 20 fC is in the linear range. The fit residual rose from 1.3% to 2.0%.
- The peak sensitivity, about 8.3·10⁻⁴ rad/fC, sits at the zero crossings and the sensitivity falls to zero at the peaks, as expected for an LC tank. It corresponds to a charge swing of 1.2 pC, which is the tank's differential capacitance times its differential swing.
- The frozen hold noise is 246 µV differential, a little below the 288 µV of kT/C on two bare 100 fF hold caps, because the hold nodes also carry the switch junctions and the input pair's gates.
- The first stage of the reference buffer (340 fs an edge at 3.18 V/ns) is close to the 0.31 ps of the buffer's own estimate at its self-biased point, which starts its integral at 100 kHz.
- `tests/test_noise.py` checks the integration and loop shaping against closed forms, the sampled-edge and pump-window densities, the ISF extraction on a synthetic sine with known kicks and a drifting frequency, the kT/C of an RC network read through ngspice `.noise`, and that truncated, missing or garbled input fails.

## Not included

- Flicker noise of the oscillator, which would reach the output through the cycle mean of the sensitivity and through amplitude-to-phase conversion in the varactors. The measured cycle mean is below 0.2% of the rms sensitivity, and the loop removes the oscillator's own noise below its bandwidth.
- A separate sensitivity for the tail node. Tail noise enters only through its current into the tank at each operating point.
- Noise of the bias block and the supply. The benches feed the oscillator and buffer bias as noiseless 50 µA sources.
- The tank noise current is read near the carrier only, so noise that the cycle mixes from twice the carrier is counted only as far as the quasi-static operating points show it.
- A buffer stage whose edge is faster than its own time constant is given the noise of a stage that sits at its crossing, which overstates it.
