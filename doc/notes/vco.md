# Oscillator (vco) notes

## Design

The oscillator is an NMOS cross-coupled pair (`xm1`, `xm2`, 150/0.15 um, 30 fingers) on the primary of a transformer-coupled dual tank. The primary is a centre-tapped coil at vdd, written as two 0.29 nH halves with 0.6 mutual coupling. The secondary is a 0.9 nH coil closed by a 0.46 pF MIM (`xcs`) and returned to vss through two 50 kOhm `res_high_po`. Both coils carry the series loss wL/q taken at 4 GHz, and the subcircuit parameters `k` and `q` set the coupling and the coil Q. The secondary alone resonates near 7.7 GHz, above the primary, so the lower mode is the primary-like one and carries most of the impedance at outp/outn.

Tuning is done on the primary only:

- four varactor groups (`cap_var_lvt`, w 3 l 0.15) with gates AC-coupled through 1.1 pF MIM and biased through 10 kOhm from an 18-step `res_high_po` ladder at 0.8, 1.0, 1.2 and 1.5 V (at 1.8 V), wells on vtune, so capacitance falls as vtune rises and Kvco is positive
- a 3-bit binary MIM bank, one series NMOS switch per bit between the two plates, drains held at 0.4 V from the ladder
- a 0.22 pF fixed MIM across the tank that centres the band union.

The group sizes were weighted until Kvco was flat over 0.5 to 1.3 V.

When the swing grows or changes, the varactor gates lose a few mV of bias to rectification and must recover through their resistors and the ladder. With 50 kOhm gate resistors and 10 kOhm ladder steps that took about 1 us and moved the frequency by about 2 MHz. The ladder now has steps of about 370 Ohm (0.27 mA) with 2 pF of MIM on each used tap, and the gate resistors are 10 kOhm, so the bias settles in tens of ns. The lower gate resistors cost about 4% of tank Q and raise the varactor load that vtune sees at loop frequencies (3.3 pF at 3 MHz and 2.7 pF at 10 MHz, small-signal at vtune 0.83 V, against about 2.35 pF before). A set band bit adds capacitance, so a higher band code gives a lower frequency.

The tail is a mirror of the 50 uA `ibias` input at about 53 uA a unit: a fixed base of 35 units plus switched segments of 5, 10 and 20 units (a0, a1, a2). The reference diode has its own always-on switch to match the drop of the trim switches. The nominal tail code is 4 (a2 only).

The body of the pair is tied to the tail. This needs an isolated p-well (deep n-well) in layout. With the body on vss the drain to body voltage would reach 2.3 V at the swing peak.

## Nets for probing

| net | meaning |
|---|---|
| tail | pair sources and bodies |
| seg0, seg1, seg2 | trim segment switch drains |
| vg_p0..3, vg_n0..3 | varactor gate nodes of each group |
| tap1..tap17 | bias ladder, tapN at N/18 of vdd |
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
| xrbk_p0..2, xrbk_n0..2 | bk drain, tap4, body vss |

## Results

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

- The start-up gain is 2.61 at tt with q 10 in the 4 GHz band and 2.30 in band 7. The target of 2.5 at ss and 125 C is therefore not met with margin, and was not simulated. A wider pair or a larger tail current is needed, and either moves the band plan and the swing.
- The band union ends 0.9% below 3.60 GHz and 1.1% above 4.40 GHz at tt. The coil has no corner, so the margin for a 3% inductance error is not there yet.
- At the nominal tail code bands 0 and 1 exceed 0.40 V and bands 6 and 7 fall below 0.32 V. The tail trim brings every band into the window (about 8% of swing a code).
- The pair body on the tail requires a deep n-well, which is not modelled.
- The coil model, its shunt capacitances (25 fF a primary end, 20 fF a secondary end, 10 fF between windings, 8 fF across each coil) and the 0.6 coupling of the primary halves are estimates.

## Design failures met

- The first coil (0.95 nH a side) gave 0.81 V of swing at 3 mA because the tank resistance was twice the estimate. The inductance was cut to about a third and the capacitance raised to match.
- The varactor Q in the kit model is 3 to 8 in its transition region for long or wide devices. Short, narrow cells (w 3, l 0.15) were used with the kit multiplier `vm`.
- With a 60 um pair the loop gain at q 10 was 2.1. The pair was widened to 150 um.
- An initial condition of 1.82/1.78 V on the tank at a 1.89 V supply kicked the tank to 3.8 V in the stress run. The initial condition now follows vdd, and the stress is taken over the settled window only.
