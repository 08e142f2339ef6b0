# Oscillator (vco) notes

## Design

The oscillator is an NMOS cross-coupled pair (`xm1`, `xm2`, 150/0.15 um, 30 fingers) on the primary of a transformer-coupled dual tank. The primary is a centre-tapped coil at vdd, written as two 0.29 nH halves with 0.6 mutual coupling. The secondary is a 0.9 nH coil closed by a 0.46 pF MIM (`xcs`) and returned to vss through two 200 kOhm `res_high_po`. Both coils carry the series loss wL/q taken at 4 GHz, and the subcircuit parameters `k` and `q` set the coupling and the coil Q. The secondary alone resonates near 7.7 GHz, above the primary, so the lower mode is the primary-like one and carries most of the impedance at outp/outn.

Tuning is done on the primary only:

- four varactor groups (`cap_var_lvt`, w 3 l 0.15) with gates AC-coupled through 1.1 pF MIM and biased through 10 kOhm from an 18-step `res_high_po` ladder at 0.8, 1.0, 1.2 and 1.5 V (at 1.8 V), wells on vtune, so capacitance falls as vtune rises and Kvco is positive
- a 3-bit binary MIM bank, one series NMOS switch per bit between the two plates, drains held at 0.45 V (tap4h, half a ladder step above tap4) through 50 kOhm
- a 0.22 pF fixed MIM across the tank that centres the band union.

The group sizes were weighted until Kvco was flat over 0.5 to 1.3 V.

When the swing grows or changes, the varactor gates lose a few mV of bias to rectification and must recover through their resistors and the ladder. With 50 kOhm gate resistors and 10 kOhm ladder steps that took about 1 us and moved the frequency by about 2 MHz. With 10 kOhm gate resistors and ladder steps of about 370 Ohm the slow part still took 26 ns, and the taps themselves sagged by half as much as the gates. The ladder now has steps of about 92 Ohm (1.08 mA, about 2 mW at 1.8 V) with 2 pF of MIM on each used tap. Groups 0 to 2 then recover with a time constant of 15 to 17 ns and group 3, whose gate node carries the most capacitance, with about 26 ns (ff, -40 C). The lower gate resistors cost about 4% of tank Q and raise the varactor load that vtune sees at loop frequencies (3.3 pF at 3 MHz and 2.7 pF at 10 MHz, small-signal at vtune 0.83 V, against about 2.35 pF before). A set band bit adds capacitance, so a higher band code gives a lower frequency.

The tail is a mirror of the 50 uA `ibias` input at about 53 uA a unit: a fixed base of 35 units plus switched segments of 5, 10 and 20 units (a0, a1, a2). The reference diode has its own always-on switch to match the drop of the trim switches. The nominal tail code is 4 (a2 only).

The body of the pair is tied to the tail. This needs an isolated p-well (deep n-well) in layout. With the body on vss the drain to body voltage would reach 2.3 V at the swing peak.

## Nets for probing

| net | meaning |
|---|---|
| tail | pair sources and bodies |
| seg0, seg1, seg2 | trim segment switch drains |
| vg_p0..3, vg_n0..3 | varactor gate nodes of each group |
| tap1..tap17 | bias ladder, tapN at N/18 of vdd |
| tap4h | bank drain bias, 4.5/18 of vdd |
| bk_p0..2, bk_n0..2 | bank switch drains |
| sec_p, sec_n | secondary coil ends |

Tank devices and their terminals:

| devices | terminals |
|---|---|
| xm1, xm2 | outp/outn (drain), outn/outp (gate), tail (source, body) |
| xcf | outp, outn |
| xcs | sec_p, sec_n |
| xrsec_p, xrsec_n | sec_p or sec_n, vss, body vss |
| xcc_p0..3, xcc_n0..3 | outp or outn, vg_p0..3 or vg_n0..3 |
| xvar_p0..3, xvar_n0..3 | vg (c0), vtune (c1), vss (b) |
| xrvb_p0..3, xrvb_n0..3 | vg, tap8/tap10/tap12/tap15, body vss |
| xcb_p0..2, xcb_n0..2 | outp or outn, bk_p0..2 or bk_n0..2 |
| xmbk0..2 | bk_p (drain), b0..b2 (gate), bk_n (source), vss (body) |
| xrbk_p0..2, xrbk_n0..2 | bk drain, tap4h, body vss |

## Oscillator bench

`bench/vco.py` runs the oscillator with its real next stages (both `cml2cmos`, the `tspc2` after the divider buffer, `sspd` with `ss_en` low, `ampdet` with its clock held) and the loop filter `lpf` on vtune, at one corner and temperature in one ngspice process. The vtune level is set through 1 MOhm, so the filter and not the source carries the tank's RF current on vtune, and the operating point charges the filter's capacitors to the level. No initial condition is put on the tank. A charge of 10 fC (100 uA for 100 ps across outp and outn, about 6 mV) starts it from its balanced operating point; smaller kicks were not tried. Every transient is preceded by `reset`, because an operating point solved from the end of the previous transient landed on a false solution with the tank near -3.3 V. A `reset` also clears the save list, so the bench gives its `save` line again after each one.

The bench makes seven transients, and codes step on the fly through 1 kOhm with 50 ps edges:

| run | vtune | step | what it holds |
|---|---|---|---|
| low, high | 0.5 V, 1.3 V | 5 ps | band 0 at tail code 7 for 10 ns, bands 0 to 7 at code 5 for 2 ns each, band 7 at code 7 for 4 ns |
| mid | 0.9 V | 5 ps | band 3 at code 5 for 10 ns, codes 7 and 0 for 4 ns each, bands 0 to 7 at code 5 for 2 ns each |
| fine | 0.9 V | 2.5 ps | band 3 at code 5 for 7 ns |
| push171, push189 | 0.9 V | 5 ps | band 3 at code 5 for 10 ns at 1.71 and 1.89 V; the one at the corner's own supply is the mid run |
| settle | 0.9 V | 10 ps | band 3 at code 5 for 202 ns |

Each frequency is the mean over the rising zero crossings of outp - outn in the last 1.5 ns of its segment, and each swing is half the peak-to-peak of each side over the same window, averaged over both sides. Band figures (`f_low_ghz`, `f_high_ghz`, `overlap_min_pct`, `span_min_pct`, `kvco_spread_pct`, `kvco_bN_mhz_per_v`) and pushing come from the 5 ps step (`step_ps`). The settling figures `f_50ns_ghz` and `f_200ns_ghz` are read over 4 ns about each instant at the 10 ps step (`settle_step_ps`), which reads about 16 MHz lower than 5 ps but gives the same change: 0.449 MHz at 10 ps against 0.447 MHz at 5 ps (tt, 125 C, first filter). `stress_v` is the largest voltage between any two terminals of any oscillator device over the whole of every transient, band switches and the 1.89 V run included. `stress_corner_vdd_v` leaves out the runs at another supply. The stress is reduced inside ngspice. After each transient the deck takes the largest absolute difference over every point of the run for each pair of nets that share a device (127 pairs, a net to ground counted as the net itself), and prints it with 15 digits. The bench takes each device's worst pair from the log, so only outp and outn are written to the raw files. `rerun_b3_mhz` compares band 3 after the sweeps with band 3 at the start of the mid run, and shows that a segment figure sits within about 4 MHz of a settled one.

Each band segment is short because the frequency follows a band code within a cycle. The swing follows a tail code much more slowly, and is still moving 4 ns after the step to code 0, so `swing_t0_v` is an upper bound.

### Saved vectors

Until the stress was reduced in ngspice, the `save` line stood once before the first `reset` and was dropped by it, so every raw file held all 1384 vectors of the deck. We ran `signoff sim signoff/rastank.toml vco --corner tt` (schematic, 1.8 V, -40 and 125 C) before and after the change, in runs `vco_before` and `vco_after2` under `build/work/benches/`. Every printed figure and both tables (`stress.csv`, `tuning.csv`) came out identical.

| | before | after |
|---|---|---|
| raw files a job, -40 / 125 C | 511 / 512 MB | 1.11 / 1.11 MB |
| ngspice CPU a job, -40 / 125 C (s) | 153 / 164 | 156 / 170 |
| largest resident memory | 712 MB | 269 MB |

The CPU times differ by less than the machine's own spread while other runs share it.

### Results

Schematic, `signoff sim CONFIG vco --corner C -j 1` with the sign-off configuration, after the ladder and bank bias change. Every run used the filter with R1 1.78 kOhm, C1 270 pF and C2 0.4 pF. A corner takes 4.0 to 5.0 minutes of CPU for both temperatures.

| figure | tt -40 / 125 C | ss -40 / 125 C | ff -40 / 125 C |
|---|---|---|---|
| band union (GHz) | 3.584 to 4.490 / 3.569 to 4.481 | 3.533 to 4.437 / 3.521 to 4.424 | 3.658 to 4.507 / 3.639 to 4.498 |
| least overlap (%) | 68.7 / 69.6 | 57.5 / 58.1 | 72.2 / 72.7 |
| least span (%) | 6.81 / 6.88 | 5.63 / 5.64 | 6.66 / 6.73 |
| Kvco spread, 0.4 V segments (%) | 2.8 / 3.2 | 96.0 (see below) / 7.6 | 8.0 / 10.8 |
| Kvco of band 3 (MHz/V) | 371.8 / 379.1 | 311.8 / 312.5 | 367.5 / 374.4 |
| stress, every run (V) | 1.892 / 1.891 | 1.892 / 1.891 | 1.932 / 1.892 |
| stress at the corner supply (V) | 1.854 / 1.802 | 1.810 / 1.780 | 1.932 / 1.892 |
| swing at code 0 / 5 / 7 (V) | 0.338, 0.363, 0.369 / 0.276, 0.297, 0.300 | 0.292, 0.315, 0.321 (see below) / 0.261, 0.282, 0.285 | 0.354, 0.378, 0.384 / 0.287, 0.306, 0.310 |
| band 3 at vtune 0.9 V, 5 ps (GHz) | 4.0380 / 4.0191 | 3.8818 (see below) / 3.9773 | 4.0749 / 4.0522 |
| settling from 50 to 200 ns, 10 ps (MHz) | 0.18 / 0.17 | 0.16 (see below) / 0.21 | 0.02 / 0.17 |
| 5 ps against 2.5 ps, band 3 (MHz) | -4.06 / -3.99 | -3.61 / -3.91 | -4.14 / -4.10 |
| pushing, 1.71 against 1.89 V (MHz/V) | -245 / -243 | +391 (see below) / -235 | -264 / -262 |
| CPU (s) | 133 / 134 | 120 / 117 | 161 / 140 |

The stress row is met at every corner. Before the change a band switch at ff and -40 C put 1.991 V across the bank capacitor `xcb_n1`. When a bank switch opens, its channel charge and the gate edge pull both drains down by about 0.3 V, and the last half cycle of conduction leaves the two drains about 0.3 V apart. The drains recover only through their 50 kOhm resistors (about 20 ns), so for that time the MIM on the low drain sees the drop on top of the swing. With the drains on tap4h (0.47 V at 1.89 V) the worst bank capacitor reads 1.932 V at ff and -40 C, and the largest figures elsewhere are the supply across a gate. Moving the drains a whole step to tap5 gave 1.871 V, but cost 1.0% of the peak tank impedance in band 7 against 0.5% for the half step. Widening the switches to win that back raised the injected charge and gave 1.974 V. Half-width dummy switches driven by the inverted bit gave 1.969 V and lowered band 0 by 4.5%.

The settling row still misses 0.1 MHz. The gates and vtune are off by 0.13 to 0.34 mV at 50 ns after start and by under 0.05 mV at 100 ns (ff, -40 C), against 0.55 to 0.86 mV at 50 ns before. With the settle run at 5 ps instead of 10 ps (ff, -40 C, one run of the same deck), the frequency drifts 0.186 MHz from 50 to 200 ns, is within 0.1 MHz of its final value from about 62 ns and within 0.03 MHz from about 85 ns. At 10 ps the reading itself wanders by up to 0.45 MHz peak to peak from 80 to 200 ns while every bias is settled. The trapezoidal phase error at 10 ps is about 16 MHz and follows the local step sizes, which the step control shortens now and then. Runs at ff and -40 C with the same drift gave 0.024, 0.183 and 0.267 MHz for this reason, so the 10 ps figures in the table do not resolve the row. Lowering the gate resistors of groups 0 to 2 to about 6.5 kOhm gave 0.105 MHz at 5 ps but 2.1% less peak tank impedance in band 7, and was not kept.

At ss and -40 C the mid, fine and settle runs started from a false operating point with vtune at 0.555 V instead of 0.9 V. The detector's flip-flops sat at mid-rail levels and its pump sank 0.345 uA from vtune through the 1 MOhm level resistor. The low, high and 1.89 V runs started correctly, so the band union, overlap and stress at ss and -40 C stand, but Kvco spread, swing, band 3, settling and pushing there were read at the wrong vtune. A plain operating point of the same deck at 0.9 V solves correctly.

With real loads the tail trim does not reach 0.32 V at 125 C at any corner: code 7 gives 0.287 to 0.309 V at band 3. At band 0 and ff, 125 C, codes 5 and 7 give 0.380 and 0.382 V, so the swing there is set by the tank and not by the tail current.

### Start-up gain at ss

`bench/vco_tb.sp` with the ss header of `signoff` (ss devices, high resistor and capacitor corners), 125 C and vdd 1.71 V, run once with ngspice and the `signoff` `.spiceinit` (42 s of CPU). The code sources of the testbench stay at 1.8 V. With q 10 the small-signal loop gain is 2.22 in band 3 and 1.90 in band 7 (gm 17.1 mS a device), against 2.5. The tank still starts in band 7 with q 10 and reaches 0.223 V. With 0.2 V segments the same run gives a Kvco spread of 42% (band 0) and a least span of 5.34% (band 7), with ideal loads and vtune through 1 kOhm.

## Testbench figures before the varactor bias change

These figures were taken before the varactor bias change above and were not rerun since. The `vco` bench figures in the datasheet are from the current design. All figures in this section come from the schematic at tt and 27 C, from `mkdir -p /tmp/run_vco && cd /tmp/run_vco && ngspice -b /work/main/bench/vco_tb.sp > log.txt`. The testbench takes about 90 s of CPU. Nothing was run at ss or ff.

Frequency in GHz at the nominal tail code with k 0.79 and q 11:

| band | vtune 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V | Kvco (MHz/V) | swing at 0.9 V (V) |
|---|---|---|---|---|---|---|---|
| 0 | 4.129 | 4.212 | 4.294 | 4.375 | 4.448 | 399 | 0.430 |
| 1 | 4.033 | 4.113 | 4.192 | 4.269 | 4.340 | 384 | 0.409 |
| 2 | 3.944 | 4.020 | 4.096 | 4.170 | 4.239 | 370 | 0.389 |
| 3 | 3.859 | 3.932 | 4.005 | 4.075 | 4.144 | 356 | 0.369 |
| 4 | 3.780 | 3.850 | 3.920 | 3.986 | 4.053 | 341 | 0.354 |
| 5 | 3.705 | 3.771 | 3.838 | 3.901 | 3.967 | 328 | 0.336 |
| 6 | 3.634 | 3.697 | 3.760 | 3.820 | 3.884 | 313 | 0.320 |
| 7 | 3.567 | 3.627 | 3.687 | 3.743 | 3.805 | 299 | 0.305 |

4.000 GHz is reached in band 3 at vtune 0.886 V.

| figure | value | target |
|---|---|---|
| band union | 3.567 to 4.448 GHz | 3.60 to 4.40 GHz |
| band step | 1.99 to 2.41% | near 2% |
| least band span | 6.48% (band 7) | at least 6% |
| Kvco deviation from its band mean (0.2 V segments) | at most 8.5% (band 0) | within 15% |
| least overlap of adjacent bands | 69% of the narrower band | at least 30% |
| swing at band 3, tail code 0 / 4 / 7 | 0.231 / 0.369 / 0.455 V | 0.32 to 0.40 V reachable |
| supply current at code 4 (tail and ladder) | 2.93 mA (5.3 mW) | about 3 mA |
| supply current at code 0 / 7 | 1.88 / 3.72 mA | |
| small-signal loop gain, q 10, band 3 / band 7 | 2.61 / 2.30 | 2.5 at ss and 125 C |
| gm of each pair device at the operating point | 19.4 mS | |
| swing after start-up with q 10, band 7 | 0.282 V | oscillates |
| band 3 at 0.9 V for k 0.79 / 0.65 / 0.5 | 4.005 / 4.114 / 4.228 GHz | lower mode |
| upper mode (pair off, band 7, vtune 0.5) at k 0.79 / 0.5 / 0.3 | 13.7 / 9.2 / 8.2 GHz | 5.4 GHz or more |
| lower-mode over upper-mode impedance at k 0.79 / 0.5 / 0.3 | 24 / 15 / 15 | |
| largest terminal voltage of any tank device at 1.89 V | 1.78 V | at most 1.98 V |
| lowest tail voltage in the stress run | 1.18 V | at least 0.33 V |

The loop gain is the pair's negative conductance gm/2 over the rest of the differential conductance, read from an AC run at the operating point where the tank admittance is real. The stress run uses band 0, vtune 0.5 V and the nominal tail code, where the swing is largest (0.376 V at 1.89 V), and only counts the settled window from 6 to 10 ns.

## Open points

- The start-up gain with q 10 at ss, 125 C and 1.71 V is 2.22 in band 3 and 1.90 in band 7, against 2.5. A wider pair or a larger tail current is needed, and either moves the band plan and the swing.
- The frequency changes by 0.02 to 0.21 MHz from 50 to 200 ns after start (oscillator bench, 10 ps, which cannot resolve 0.1 MHz), against 0.1 MHz, and by 0.186 MHz at 5 ps (ff, -40 C). The gate bias recovers with 15 to 26 ns through the gate resistors, which cost about 4% of peak tank impedance, so a faster recovery costs Q. The 10 ps step cannot resolve 0.1 MHz.
- The bank bias lowers the peak tank impedance in band 7 by 0.2% (pair starved, AC, ff and -40 C), after the 0.25% won back by the secondary returns, and leaves bands 0 and 3 unchanged.
- At ss and -40 C three runs of the oscillator bench start from a false operating point with vtune at 0.555 V.
- The tail trim does not reach a swing of 0.32 V at 125 C with the real loads, and codes 5 to 7 raise the swing by only 1 to 2%.
- The varactor taps are fractions of vdd, and pushing is -236 to -265 MHz/V. The taps are not referred to the bias block yet.
- The narrowest band spans 5.62% at ss and -40 C (0.4 V segments, oscillator bench), against 6%.
- The band union ends below 3.60 GHz and above 4.40 GHz at every corner. The coil has no corner, so the margin for a 3% inductance error is not there yet.
- The pair body on the tail requires a deep n-well, which is not modelled.
- The coil model, its shunt capacitances (25 fF a primary end, 20 fF a secondary end, 10 fF between windings, 8 fF across each coil) and the 0.6 coupling of the primary halves are estimates.

## Design failures met

- The first coil (0.95 nH a side) gave 0.81 V of swing at 3 mA because the tank resistance was twice the estimate. The inductance was cut to about a third and the capacitance raised to match.
- The varactor Q in the kit model is 3 to 8 in its transition region for long or wide devices. Short, narrow cells (w 3, l 0.15) were used with the kit multiplier `vm`.
- With a 60 um pair the loop gain at q 10 was 2.1. The pair was widened to 150 um.
- An initial condition of 1.82/1.78 V on the tank at a 1.89 V supply kicked the tank to 3.8 V in the stress run. The initial condition now follows vdd, and the stress is taken over the settled window only.
- The oscillator bench put an initial condition on the tank. Solved as an operating point, 50 mV across the tank drove about 75 mA into the coil, and the tank took tens of ns to recover. The tank now starts from its balanced operating point with a 10 fC charge pulse.
- Several transients in one ngspice process, each after `alter` only, gave a false operating point for the second and later ones (tank nodes near -3.3 V, vtune above 3 V). A `reset` before each transient fixed it.
- With KLU the 1.3 V transient at ff and 125 C stopped at 10 fs (time step too small at vtune). The bench uses the default sparse solver.
- A band switch at ff and -40 C put 1.991 V across a bank capacitor. An opening switch leaves its channel charge on the drains, which then sit about 0.3 V low for about 20 ns behind their 50 kOhm resistors. The drains moved from tap4 to tap4h, half a ladder step higher, which gives 1.931 V.
- With ladder steps of about 370 Ohm the taps sagged by half as much as the gates after start, and the gate bias recovered with 26 ns. The steps are now about 92 Ohm, which gives 15 to 17 ns for groups 0 to 2. The settling row still misses, and a faster recovery through lower gate resistors costs Q.
