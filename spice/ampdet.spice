.subckt ampdet vcop vcon clk s0 s1 s2 s3 amp_hi vdd vss
* INPUT COUPLING
xccp vcop gate_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, the tank sees it in series with the follower gate
xccn vcon gate_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrbp bias_detector gate_p vss sky130_fd_pr__res_high_po w=0.35 l=50 $ high-pass corner far below 4 GHz
xrbn bias_detector gate_n vss sky130_fd_pr__res_high_po w=0.35 l=50

* PEAK DETECTOR
xmfp vdd gate_p peak vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ follower conducts only near the crest, low Vt lifts the comparator inputs when slow and cold, 1.9 um holds the tank load
xmfn vdd gate_n peak vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmsd peak sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchd peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ hold, droop of a few mV between crests

* REPLICA
xmrp vdd threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmrn vdd threshold replica vss sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xmsr replica sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchr replica vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcth threshold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ holds the replica gate against comparator kickback through the mux

* SINK BIAS
* xrref hangs from tap15 so that its current, which rises with vdd, drops across xrlt and offsets the rise of xmref's voltage.
xrref tap15 sink_bias vss sky130_fd_pr__res_high_po w=0.35 l=39.5 $ about 17 uA, each sink takes a fifth
xmsb sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* LADDER REFERENCE
* The ladder spans the gate-source voltage of xmref instead of vdd, so the tap steps do not follow the supply.
* xmref sits in its own p-well on deep n-well with the bulk on its source, so vdd does not reach it through body effect.
xmref vdd vdd reference reference sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.91 V at 24 uA, near its zero temperature coefficient
xrref_sink reference vss vss sky130_fd_pr__res_high_po w=0.69 l=52 $ about 33 uA, of which the ladder takes 9.5

* THRESHOLD LADDER
xrlt vdd tap15 vss sky130_fd_pr__res_high_po w=0.69 l=15 $ sets the supply compensation with xrref
xrl15 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.69 l=0.831 $ one step of 12 mV at the tank
xrl14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl8 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrl1 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.69 l=0.831
xrlb tap0 bias_detector vss sky130_fd_pr__res_high_po w=0.69 l=30.69 $ lowest threshold, 0.28 V at the tank
xrlg bias_detector reference vss sky130_fd_pr__res_high_po w=0.69 l=81.5 $ ladder current about 9.5 uA, detector gates near 1.28 V

* SELECT DECODE
xis0n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xis0p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xis1n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xis1p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xis2n s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xis2p s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xis3n s3_b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xis3p s3_b s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* TAP MUX
xmx0_00 mux0_0 s0 tap0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_01 mux0_0 s0_b tap1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_10 mux0_1 s0 tap2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_11 mux0_1 s0_b tap3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_20 mux0_2 s0 tap4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_21 mux0_2 s0_b tap5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_30 mux0_3 s0 tap6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_31 mux0_3 s0_b tap7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_40 mux0_4 s0 tap8 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_41 mux0_4 s0_b tap9 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_50 mux0_5 s0 tap10 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_51 mux0_5 s0_b tap11 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_60 mux0_6 s0 tap12 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_61 mux0_6 s0_b tap13 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_70 mux0_7 s0 tap14 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0_71 mux0_7 s0_b tap15 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_00 mux1_0 s1 mux0_0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_01 mux1_0 s1_b mux0_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_10 mux1_1 s1 mux0_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_11 mux1_1 s1_b mux0_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_20 mux1_2 s1 mux0_4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_21 mux1_2 s1_b mux0_5 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_30 mux1_3 s1 mux0_6 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx1_31 mux1_3 s1_b mux0_7 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx2_00 mux2_0 s2 mux1_0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx2_01 mux2_0 s2_b mux1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx2_10 mux2_1 s2 mux1_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx2_11 mux2_1 s2_b mux1_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx3_00 threshold s3 mux2_0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx3_01 threshold s3_b mux2_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* COMPARATOR
xmct tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1 x1 peak tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ wide and long for low offset, low Vt for inputs near 0.6 V when cold at 1.71 V
xmc2 x2 replica tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmc3 latch_n latch_p x1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, its source starts near vdd and body effect delays it
xmc4 latch_p latch_n x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5 latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc6 latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc7 latch_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8 latch_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFER
* Inverters on latch_n and latch_p give the comparator the same load whatever the held state.
xbsn set latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbsp set latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xbrn reset latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xbrp reset latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* OUTPUT LATCH
xnsn0 state reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnsn1 state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnsp0 ns_0 reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnsp1 state state_b ns_0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnrn0 state_b set vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnrn1 state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnrp0 nr_0 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnrp1 state_b state nr_0 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xion amp_hi state_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiop amp_hi state_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRING
cw_gate_p gate_p vss 1f $ estimated wiring
cw_gate_n gate_n vss 1f $ estimated wiring
cw_peak peak vss 2f $ estimated wiring
cw_replica replica vss 2f $ estimated wiring
cw_threshold threshold vss 3f $ estimated wiring
cw_latch_n latch_n vss 1f $ estimated wiring
cw_latch_p latch_p vss 1f $ estimated wiring
cw_set set vss 1f $ estimated wiring
cw_reset reset vss 1f $ estimated wiring
.ends ampdet
