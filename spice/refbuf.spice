.subckt refbuf refin refclk refclkb vdd vss
* INPUT COUPLING
xcin refin a sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, 7% loss into the first stage at 125 MHz
* The input settles to its running bias with R times the coupling cap. At 50 kOhm that took
* about 80 ns a time constant and moved the reference edges by 90 ps after the sine started.
xrfb a x vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ about 10 kOhm, settles in about 20 ns, corner near 4 MHz

* SELF-BIASED STAGE
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ gm 13 mS at the trip point, sized for added jitter under 0.3 ps
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=14.35 as=14.35 pd=108.6 ps=108.6 $ trip point near mid-supply

* RESTORING STAGES
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xn2b yb y vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xp2b yb y vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* PHASE SPLIT
* The split takes the falling edge of yb, so the pass gate feeds the refclkb side. It runs faster
* hot than the inverter does, which offsets part of the output stages' drift the other way.
xn3 p yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 p yb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xntg yb vdd q vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.087 as=1.087 pd=8.37 ps=8.37 $ pass gate matches one inverter delay
xptg yb vss q vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.933 as=1.933 pd=14.49 ps=14.49
xnpq q p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppq q p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqp p q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpqp p q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRE-DRIVERS
* Each output has one pre-driver and one driver after the split, so each side's sampling edge
* passes one NMOS and one PMOS pull and the skew does not follow their ratio over corners.
xnpm pm p vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.537 as=2.537 pd=18.95 ps=18.95 $ fan-out of about 3 into the drivers
xppm pm p vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
xnqm qm q vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.537 as=2.537 pd=18.95 ps=18.95
xpqm qm q vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
xnml1 qm pm vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.522 as=1.522 pd=11.37 ps=11.37 $ half the pre-driver; without it the skew moved 20 ps from -40 to 125 C at ss
xpml1 qm pm vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.537 as=2.537 pd=18.95 ps=18.95
xnml2 pm qm vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.522 as=1.522 pd=11.37 ps=11.37
xpml2 pm qm vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.537 as=2.537 pd=18.95 ps=18.95

* OUTPUT DRIVERS
* refclkb drives the main switch gates with no further stage, so the sampling edge and the
* refclk pin where the phase is read leave the same two nodes.
xnck refclk pm vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03 $ the refclkb driver's input load, split towards the PMOS to centre the zero with the 58 Ohm gate resistor
xpck refclk pm vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=14.5 as=14.5 pd=107.2 ps=107.2
xnckb refclkb qm vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19 $ gate falls within 30 ps at ss, 125 C and 1.71 V
xpckb refclkb qm vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=12.18 as=12.18 pd=90.09 ps=90.09
.ends refbuf
