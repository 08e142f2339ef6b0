.subckt cml2cmos inp inn outp outn ibias vdd vss
* TAIL MIRRORS
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA diode, unit finger 2/0.5
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ four units, 0.21 mA
xmt2 tail2 ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61 $ eight units, 0.43 mA

* INPUT PAIR
* Both pairs sit in their own p-wells on deep n-well with the bulk on the tail. The input gates
* ride up to vdd plus the tank swing, and this keeps them near 1 V from every other terminal.
xm1 dn inp tail tail sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ switches fully at 0.2 V peak, under 10 fF on the tank
xm2 dp inn tail tail sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xr1 vdd dn vss sky130_fd_pr__res_high_po w=1.41 l=7 $ 1.9 kOhm, 0.4 V swing into the light second pair
xr2 vdd dp vss sky130_fd_pr__res_high_po w=1.41 l=7

* SECOND PAIR
* The gain of a current-steered stage does not fall with the threshold voltage, so the second pair
* and not the inverters lifts a 0.2 V tank to about 0.45 V peak to peak at each drain when slow and cold.
xm3 fn dp tail2 tail2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xm4 fp dn tail2 tail2 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xr3 vdd fn vss sky130_fd_pr__res_high_po w=1.41 l=7 $ 1.9 kOhm
xr4 vdd fp vss sky130_fd_pr__res_high_po w=1.41 l=7

* AC COUPLING
xc1 fn an sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, several times the inverter input
xc2 fp ap sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SELF-BIASED INVERTERS
* Low-threshold devices in the first two stages. With standard devices both transistors sit near
* threshold at the trip point when slow and cold at 1.71 V, and the stage loses its gain at 4 GHz.
xn1p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp1p bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.5225 as=1.5225 pd=11.37 ps=11.37 $ shortest low-threshold pfet
xrfp bp ap vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 41 kOhm, coupling corner well below 1 GHz
xn1n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp1n bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=2 ad=1.5225 as=1.5225 pd=11.37 ps=11.37
xrfn bn an vss sky130_fd_pr__res_high_po w=0.35 l=40

* INVERTER CHAIN
xn2p cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2p cp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ same ratio as the first stage to keep its trip point
xn2n cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2n cn bn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87

xn3p ep cp vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ ratio 3.4 trims the duty cycle
xp3p ep cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xn3n en cn vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
xp3n en cn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

xn4p outp ep vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ 38 ps edges into about 70 fF
xp4p outp ep vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=3.2625 as=3.2625 pd=23.95 ps=23.95 $ ratio 3 balances rise and fall
xn4n outn en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
xp4n outn en vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=3.2625 as=3.2625 pd=23.95 ps=23.95
.ends cml2cmos
