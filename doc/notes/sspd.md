# sspd: sub-sampling detector and pump

## Design

Each tank side is coupled through a 60 fF MIM onto a node that a 5 kOhm `res_high_po` holds at vcm. vcm is 0.95 V from a `res_high_po` divider of about 10 kOhm with 1 pF of MIM. The samplers pull vcm tens of mV low when the tank and the reference start, and a 90 kOhm divider took about 0.3 us to recover while the tank frequency moved with it, so the divider is kept this low. An `nfet_01v8_lvt` switch (6/0.15) copies that node onto a 100 fF MIM hold cap. One inverter drives the switch from refclk, so the switch tracks while refclk is low and holds from the rising edge. Because the 5 kOhm resistor resets the coupled node within the 4 ns track phase, no memory of the previous sample is left. The capacitive divider passes 0.245 of the tank swing to the hold nodes, so the sampled slope is 4.4 mV/ps at 0.36 V peak. A dummy sampler of the same devices runs on refclkb, and its hold nodes are left unused.

The pulser ANDs refclk with ss_en and shifts the result through four TSPC flip-flops clocked by clk2g through two inverters. The pump pulse is the NOR of qb2 and q4. It rises on the second clk2g edge after the refclk edge and falls on the fourth, so its width is two clk2g periods. The last flip-flop takes qb3 as its data, so q4 is taken straight from its output stage and both pulse edges pass through the same number of gates. Because ss_en gates the data input, a disabled block never makes a pulse, and a change of ss_en cannot shorten a pulse.

The transconductor is an NMOS pair (9/1) whose tail is mirrored from a constant-gm cell. In that cell mb2 is four times mb1 and has a `res_high_po` of width 1.41 (l = 32, about 7.7 kOhm) in its source, so gm of mb1 is close to 1/R. The pair runs at the same current density as mb1, so its gm follows the same resistor type as R1. The drain currents pass a PMOS mirror, then an NMOS mirror. The holdn side sinks from the output and the holdp side sources into it through a third PMOS mirror, so a positive sample sources current into vtune. Transmission gates connect the output to vtune during the pulse and to a dump node otherwise. An lvt 5-transistor follower holds the dump node at vtune.

The gain trim multiplies three factors that scale both halves equally:
- t0 and t1 add output devices to the first mirror (8% and 16.6%).
- t2 switches off part of the first mirror's diode (a gain of 1.36).
- t3 adds output devices to the second mirror (a gain of 1.85).

The t0 and t1 devices are at minimum width, so their length is longer than the mirror's to offset the narrow-width gain. The t0 and t1 lengths and the t2 and t3 segment widths were set from the testbench.

| port | direction | function |
|---|---|---|
| vcop, vcon | in | tank, DC at vdd, AC-coupled inside |
| refclk, refclkb | in | sample on the refclk rising edge, dummy on refclkb |
| clk2g | in | pulse timing, 2 GHz |
| ss_en | in | pump enable, active high |
| t0 to t3 | in | gain trim, t0 is the least significant bit |
| vtune | in/out | pump output, filter node |
| vdd, vss | supply | 1.8 V, ground |

## Results

The testbench drives the tank with 0.36 V peak at 4.000 GHz through 50 Ohm. refclk, refclkb and clk2g are PULSE sources with 40 ps edges through 100 Ohm, and the controls are driven through 1 kOhm. vtune is held at 0.9 V by a source, and the charge of the fourth reference cycle is the integral of its current. A positive offset means the falling zero crossing of v(vcop)-v(vcon) arrives later than the 50% point of the refclk edge. Trim code 8 is used unless another code is given. All figures are from the schematic at tt, 1.8 V and 27 C, run with `cd /tmp/run_sspd && ngspice -b /work/main/bench/sspd_tb.sp > log.txt`.

| figure | value | target |
|---|---|---|
| pulse width | 1000.2 ps | 1000 ps ±2% |
| charge at -20, -10, 0, +10, +20 ps | -10.12, -5.36, +0.58, +6.46, +11.09 fC | |
| detector gain, fit over ±20 ps | 0.543 fC/ps | 0.52 fC/ps |
| zero-charge offset | -1.06 ps | |
| net charge, zero tank amplitude | -0.64 fC | ≤1 fC |
| charge with ss_en low, +20 ps | 0.0004 fC | 0 |
| gain over ±10 ps, codes 0, 7, 8, 15 | 0.319, 0.548, 0.591, 1.007 fC/ps | |
| gain against code 8, codes 0, 7, 15 | 0.540, 0.927, 1.704 | 0.540, 0.926, 1.714 |
| supply current | 312 uA (0.56 mW) | about 1 mW |
| charge change from cycle 3 to cycle 4 | 0.006 fC | settled |

The sign was checked in the bench. A late tank gives a positive sample and sources current into vtune, which raises the frequency, so the loop locks to the falling zero crossing of v(vcop)-v(vcon) at the sample.

## Deviations from the architecture

- The transconductor's own differential gm is about 130 uS at code 8. Because the coupling divider passes 0.245 of the swing, this is about 33 uS referred to the tank, close to the 29 uS of the plan.
- The tank load was not measured on a bench. From the capacitor values it is about 43 fF per side while tracking plus about 9 fF from the holding sampler, against the 25 fF in the interface table.
- The mirrors use lengths of 0.25 to 0.35 um. At a length of 2 um, the output took about 2 ns to follow a step on the hold nodes, so the gain was about a third below target and the code 7 to code 8 ratio was 0.77 instead of 0.926.
- The hold nodes have no DC path when their switch is off, so the bench starts them and vcm with `.ic` near their running levels to avoid a start-up transient of about 200 ns.

## Open items

- Input offset is estimated from the kit's mismatch coefficients, not simulated. We estimate 11.5 mV sigma at the hold nodes, mostly from the short mirrors. Referred to the tank, that is about 140 mV at 3 sigma against 35 mV, or about 9 ps of static phase error. This budget is not met. Possible fixes are chopping the pair and output on alternate cycles, or NMOS-only mirrors of larger area with more current to keep the speed.
- The pulse width was measured at tt only. When q4 still passed an extra inverter, the pulse was 1.7% short, so about 20 ps of mismatch between the two edge paths costs the whole ±2% budget.
- Leakage from vtune at 125 C, output compliance from 0.5 to 1.3 V, and gm·R1 over corners were not run, because this testbench runs at tt and 27 C only. When idle, the dump follower holds the output within 3 mV of vtune, so the off gate has almost no voltage across it.
- We expect most of the net charge to come from the output mirrors, whose drains sit at vtune while their diodes do not, so it will change with vtune. It was not split up in simulation.

## Notes on the kit

- `res_high_po` measured about 320 Ohm per square at w = 1.41 (9.49 kOhm for l = 40 including both heads).
- `pfet_01v8` needs about 1.24 V of gate drive for 2 uA/um at l = 1. A PMOS input pair could not fit at a common mode that suits an NMOS switch, so the pair is NMOS and the switch is lvt.
- Some fingered geometries stop ngspice with a model-parameter fatal error (for example `pfet_01v8` w=6 l=1 nf=2, `nfet_01v8` w=6 l=2 nf=6 and w=4.2 l=1 nf=6). The mirrors use single-finger devices. `pfet_01v8_lvt` has no model at l = 0.15.
