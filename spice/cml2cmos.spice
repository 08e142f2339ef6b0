.subckt cml2cmos inp inn outp outn ibias vdd vss
* TAIL MIRROR
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA diode, unit finger 2/0.5
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ eight unit fingers for a 0.43 mA tail

* CML PAIR
* The pair sits in its own p-well on deep n-well with the bulk on the tail. The gates ride
* up to vdd plus the tank swing, and this keeps them near 1.2 V from every other terminal.
xm1 dn inp tail tail sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ switches fully at 0.32 V peak, 9 fF on the tank
xm2 dp inn tail tail sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xr1 vdd dn vss sky130_fd_pr__res_high_po w=1.41 l=4 $ 1.2 kOhm, 0.58 V swing at 0.43 mA
xr2 vdd dp vss sky130_fd_pr__res_high_po w=1.41 l=4

* AC COUPLING
xc1 dn an sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, several times the inverter input
xc2 dp ap sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SELF-BIASED INVERTERS
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trip point near 0.86 V
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kOhm, coupling corner well below 1 GHz
xn1n bn an vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=40

* INVERTER CHAIN
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same ratio as the first stage to keep its trip point
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

xn3p ep cp vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ ratio 2.5 trims the duty cycle
xp3p ep cp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
xn3n en cn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xp3n en cn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87

xn4p outp ep vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 30 ps edges into about 70 fF
xp4p outp ep vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ ratio 3 balances rise and fall
xn4n outn en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xp4n outn en vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45

* CROSS COUPLING
* Weak inverter pairs tie the complementary nodes, so each edge is pulled toward the mean of
* its own and the opposite path and the duty error of the chain shrinks. Keep them at about a
* quarter of the forward stage, because at half its strength the pair latches and stops the outputs.
xn5p cp cn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ a quarter of the forward stage
xp5p cp cn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn5n cn cp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp5n cn cp vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

xn6p ep en vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp6p ep en vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn6n en ep vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp6n en ep vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends cml2cmos
