.subckt clkbuf in out vdd vss
* INPUT INVERTER
* Small, so refclk sees about 2.5 fF that does not depend on the divider's state.
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 2.5 fF of gate with the pfet
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for a trip point near mid-supply

* DRIVER
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of about 3 from the input inverter
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 62 ps rise and 42 ps fall (10 to 90%) into the clock gates of tspc2 at tt
.ends clkbuf
