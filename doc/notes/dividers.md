# Dividers and PFD

## Design

`tspc2` is a nine-transistor TSPC flip-flop (input latch, evaluate stage, output latch) whose output node feeds back to its own input, so every rising clock edge toggles it. The n-channel devices of the core are `nfet_01v8_lvt` to keep the stacks fast at ss and 1.71 V. The p-channel devices are plain `pfet_01v8`, because the low-Vt pfet has a 0.35 um minimum length and is slower. The output node is dynamic and sees only two small loads. q is taken through two inverters, and qb through a pass gate and one inverter so that both paths have about the same delay.

`div16` is four of the same cores in a ripple chain. Each stage is clocked from the previous output through an inverter that restores the edge. The first stage is half the size of the `tspc2` core, the second a quarter, and the last two are close to minimum devices. A two-inverter buffer drives q into the PFD `div` pin and the fdiv `tspc2`.

`pfd` holds two `sky130_fd_sc_hd__dfrtp_1` flip-flops with D tied high and a `sky130_fd_sc_hd__nand2_1` on up and dn that drives both RESET_B pins. The kit cells are not included by the subcircuit file, so every deck that uses `pfd` must include the kit standard-cell netlist itself.

| block | ports |
|---|---|
| `tspc2` | `clk q qb vdd vss` |
| `div16` | `clk q vdd vss` |
| `pfd` | `ref div up dn vdd vss` |

## Testbenches

Every figure below is from the schematic at tt, 1.8 V and 27 C, run as `ngspice -b /work/main/bench/BLOCK_tb.sp` from a run folder of its own. Nothing was run at other corners.

- `tspc2_tb.sp` drives clk from a kit `inv_8` fed by a 25 ps pulse through 100 Ohm, which gives 26 ps clock edges (20 to 80%). q is loaded with the real `div16` (with the real `pfd` behind it), a 1/2 um inverter for the `clk2g` input of `sspd` and 15 fF of wiring. qb sees a 1/2 um inverter and 5 fF. A point of the sweep passes when the q period is twice the input period within 1% and both q and qb reach 90% and 10% of the supply.
- `div16_tb.sp` drives clk with a 40 ps pulse through 100 Ohm and loads q with the real `pfd` and the fdiv `tspc2` and 10 fF of wiring. It also checks the fdiv frequency.
- `pfd_tb.sp` drives ref and div at 125 MHz through 100 Ohm with 40 ps edges, and loads up and dn with 10 fF each. A positive offset delays div. The reset width is the low time of the internal RESET_B node.

| figure | value |
|---|---|
| `tspc2` division ratio at 4 GHz in | 2 |
| `tspc2` q high and low at 4 GHz | 1.86 V, -0.03 V |
| `tspc2` qb high and low at 4 GHz | 1.86 V, -0.04 V |
| `tspc2` q rise after qb fall | 19 ps |
| `tspc2` highest passing input (0.5 GHz steps) | 8.0 GHz |
| `tspc2` supply current at 4 GHz | 430 uA (0.77 mW) |
| `div16` output at 2.0 GHz in | 125.0 MHz (ratio 16) |
| `div16` output at 1.6 and 2.5 GHz in | 100.0 and 156.25 MHz (ratio 16) |
| fdiv (`tspc2` on `div16` q) at 1.6, 2.0 and 2.5 GHz in | 50.0, 62.5 and 78.1 MHz |
| `div16` q high and low | 1.85 V, -0.03 V |
| `div16` supply current at 1.6, 2.0 and 2.5 GHz | 66, 83 and 103 uA |
| `pfd` up and dn width at zero offset | 267 ps |
| `pfd` up and dn width at +100 ps | 353 and 244 ps |
| `pfd` up and dn width at -100 ps | 248 and 358 ps |
| `pfd` up and dn width at +500 ps | 756 and 243 ps |
| `pfd` up and dn width at -500 ps | 245 and 758 ps |
| `pfd` reset width | 232 to 234 ps |
| `pfd` supply current | 14 uA |

A copy of the `div16` bench run at 3.5, 4.5 and 5.5 GHz in still divided by 16, which is our margin over the 2.5 GHz top of the range. The 1.6 to 2.5 GHz range was checked at tt only.

## Deviations and open points

- The PFD has no inverter pair in its reset path. The flip-flop's own reset-to-output delay is about 170 ps, and with an inverter pair the reset width was 276 ps and the zero-offset output pulse 309 ps, which leaves no room under the 300 ps limit. Both outputs are already high when the NAND fires, so the pulse has no dead zone without the extra delay.
- The minimum up and dn pulse is 267 ps at zero phase error. `helpcp` must judge its dead zone and `fired` flag on the difference between up and dn, not on the width of either one, because a 200 ps threshold would fire on every cycle in lock.
- The 4.9 GHz toggle target at ss, 1.71 V and 125 C was not simulated. The tt limit of 8.0 GHz gives a ratio of 1.6 over it.
- The `tspc2` clock input is about 20 fF of gate (12 um), and its toggle limit depends on the driver. In an earlier sizing with a lighter load, a kit `inv_4` driver made it fail at 8 GHz where an `inv_8` still passed at 9 GHz. The output stage of `cml2cmos` (8/24 um) is stronger than the `inv_8` used in the bench.
- The architecture's `sspd` port list has no `clk2g`, while the `sspd` subcircuit and the analog top do. Its input there is a 1/2 um inverter, the same as the bench load.

## Failures met during design

- The first `tspc2` sizing (plain nfets, 2 um output pull-up, 1.5 um input stack) stopped dividing above 4 GHz. The output node could not rise before the evaluate node was precharged again. Widening the core (6 um output pull-up, 4 um input stack) and moving the core nfets to low Vt fixed it. The bench driver was also raised from `inv_4` to `inv_8`, which gives 26 ps edges against the 40 ps edge budget of `cml2cmos`.
- With the real load on q, the sweep then stopped at 6.5 GHz because the output buffers no longer swung fully at 7 GHz, and after a first widening at 7.5 GHz because qb did not reach its low level. The q buffer was widened to 4.5/9 um and the qb pass gate and inverter to 0.84 um and 2/4 um. Power stays well under the 2 mW budget.
