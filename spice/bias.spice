.subckt bias en ivco icml1 icml2 ihelp vdd vss
* ENABLE
xnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every PMOS gate at vdd when disabled
xnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BETA MULTIPLIER CORE
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xm2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ four times xm1
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=6.8 $ sets 25 uA in the core
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45

* START-UP
* The kick pulls the PMOS gate line towards vss, so the mirror feeds the NMOS diode from the supply.
xpsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xnsu st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the pull-up before vn reaches its running level at -40 C
xnsd st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnkick vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so the start barely overshoots the running current

* OUTPUT MIRRORS
xmvco ivco vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61 $ twice xm3 for 50 uA
xmcml1 icml1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmcml2 icml2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmhelp ihelp vp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
.ends bias
