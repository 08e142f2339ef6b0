.subckt refbuf refin refclk refclkb vdd vss
* INPUT COUPLING
xcin refin a sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF, 7% loss into the first stage at 125 MHz
* The input settles to its running bias with R times the coupling cap. At 50 kOhm that took
* about 80 ns a time constant and moved the reference edges by 90 ps after the sine started.
xrfb a x vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ about 10 kOhm, settles in about 20 ns, corner near 4 MHz

* SELF-BIASED STAGE
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=7.395 as=7.395 pd=55.93 ps=55.93 $ gm 13 mS at the trip point, sized for added jitter under 0.3 ps
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=14.35 as=14.35 pd=108.6 ps=108.6 $ trip point near mid-supply

* RESTORING STAGE
xn2 y x vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87

* PHASE SPLIT
xn3 p y vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 p y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xntg y vdd q vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ pass gate matches one inverter delay
xptg y vss q vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* CROSS-COUPLED ALIGNMENT
xnpq q p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xppq q p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqp p q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpqp p q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
xnck refclk p vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.522 as=1.522 pd=11.37 ps=11.37 $ 110 fF on refclk
xpck refclk p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xnckb refclkb q vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.522 as=1.522 pd=11.37 ps=11.37 $ 70 fF on refclkb
xpckb refclkb q vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
.ends refbuf
