.subckt tspc2 clk q qb vdd vss
* INPUT LATCH
xmp1 a o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ two-high stack must lift x within one 100 ps low phase
xmp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmn1 x o vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EVALUATE STAGE
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y x b vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37 $ lvt keeps the stack fast at ss and 1.71 V
xmn3 b clk vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37

* OUTPUT LATCH
xmp4 o y vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ o must rise before y is precharged again, sets the toggle limit
xmn4 o clk c vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
xmn5 c y vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37

* OUTPUT BUFFERS
* The pass gate stands in for one inverter delay, so q and qb cross together.
xmn6 ob o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on the dynamic node
xmp6 ob o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn7 q ob vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.9788 as=0.9788 pd=7.62 ps=7.62 $ about 30 fF of div16 and clk2g load with 30 ps edges
xmp7 q ob vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.958 as=1.958 pd=14.37 ps=14.37
xmn8 om vdd o vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp8 om vss o vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn9 qb om vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps qb at full swing up to 8 GHz in
xmp9 qb om vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
.ends tspc2
