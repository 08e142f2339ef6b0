.subckt sspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss
* SAMPLING CLOCKS
xinv_trackn track refclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one stage, so the sample follows the refclk edge closely
xinv_trackp track refclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_dummyn track_dummy refclkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_dummyp track_dummy refclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE REFERENCE
* The samplers move vcm by tens of mV when the tank and the reference start. A divider of
* about 10 kOhm lets it recover in about 10 ns, where 90 kOhm took about 0.3 us and pulled the tank.
xrcm_top vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=8.5 $ vcm near 0.95 V, 93 uA
xrcm_bot vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=9.5
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ holds vcm against the sampler kick

* MAIN SAMPLER
xccp vcop acp sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48 $ coupling cap, sets tank load and divider ratio
xrbp acp vcm vss sky130_fd_pr__res_high_po w=0.69 l=9 $ about 5 kOhm clears the previous sample within one track phase
xmsp acp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vt, vcm leaves only 0.85 V of gate drive
xchp holdp vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ hold cap 100 fF
xccn vcon acn sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xrbn acn vcm vss sky130_fd_pr__res_high_po w=0.69 l=9
xmsn acn track holdn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchn holdn vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* DUMMY SAMPLER
xccp_dummy vcop acp_dummy sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xrbp_dummy acp_dummy vcm vss sky130_fd_pr__res_high_po w=0.69 l=9
xmsp_dummy acp_dummy track_dummy holdp_dummy vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchp_dummy holdp_dummy vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
xccn_dummy vcon acn_dummy sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48
xrbn_dummy acn_dummy vcm vss sky130_fd_pr__res_high_po w=0.69 l=9
xmsn_dummy acn_dummy track_dummy holdn_dummy vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xchn_dummy holdn_dummy vss sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* PULSER CLOCK
xinv_ck1n ckb clk2g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_ck1p ckb clk2g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_ck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_ck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULSER INPUT GATE
xmgate_n1 gate_b refclk gate_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgate_n2 gate_x ss_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgate_p1 gate_b refclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgate_p2 gate_b ss_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_gaten q0 gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_gatep q0 gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULSER SHIFT REGISTER
xmff1_p1 ff1_a q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_p2 ff1_x ck ff1_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_n1 ff1_x q0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff1_p3 ff1_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_n2 ff1_y ff1_x ff1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_n3 ff1_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_p4 qb1 ff1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff1_n4 qb1 ck ff1_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff1_n5 ff1_c ff1_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_q1n q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_q1p q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmff2_p1 ff2_a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_p2 ff2_x ck ff2_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_n1 ff2_x q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff2_p3 ff2_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_n2 ff2_y ff2_x ff2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_n3 ff2_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_p4 qb2 ff2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff2_n4 qb2 ck ff2_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff2_n5 ff2_c ff2_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_q2n q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_q2p q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmff3_p1 ff3_a q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_p2 ff3_x ck ff3_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_n1 ff3_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff3_p3 ff3_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_n2 ff3_y ff3_x ff3_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_n3 ff3_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_p4 qb3 ff3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff3_n4 qb3 ck ff3_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff3_n5 ff3_c ff3_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The last stage takes qb3, so q4 comes straight from its output stage and both
* pulse edges pass the NOR alone. This keeps the width at two clk2g periods.
xmff4_p1 ff4_a qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_p2 ff4_x ck ff4_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n1 ff4_x qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff4_p3 ff4_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n2 ff4_y ff4_x ff4_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n3 ff4_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_p4 q4 ff4_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff4_n4 q4 ck ff4_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n5 ff4_c ff4_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULSE DECODE
xmnor_p1 nor_a qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnor_p2 pulse q4 nor_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnor_n1 pulse qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xmnor_n2 pulse q4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xinv_pulsen pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xinv_pulsep pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CONSTANT-GM BIAS
xmb1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb2 pg ng nr vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=4.35 as=4.35 pd=31.45 ps=31.45 $ four times mb1 for gm = 1/R
* Four segments of exactly the geometry of R1 in the filter, heads included, so gm*R1 holds over
* the resistor corner and temperature.
xrbias1 nr nr1 vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ 1.78 kOhm each, 7.1 kOhm in all
xrbias2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrbias3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrbias4 nr3 vss vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xmb3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmb4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* START-UP
xmsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, l=20 has no valid ss model bin
xmsu2 su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsu3 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT PAIR
xmtail tail ng tailsw vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=4.785 as=4.785 pd=33.87 ps=33.87 $ 3.67 times mb1, sets the detector gain
xmtail_en tailsw ss_en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pump current off with ss_en low, so nothing is steered into dump while the detector is idle
xminp dp holdp tail vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ same current density as mb1, so gm tracks 1/R
xminn dn holdn tail vss sky130_fd_pr__nfet_01v8 w=11 l=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* TRIM INVERTERS
xinv_t2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_t2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv_t3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv_t3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FIRST MIRROR, HOLDP SIDE
xm1p_in dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4.62 l=0.25 ad=1.34 as=1.34 pd=9.82 ps=9.82 $ t2 switches off in2 for a gain of 1.36
xm1p_in2 dp g1p_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.407 l=0.25 ad=0.408 as=0.408 pd=3.394 ps=3.394
xm1p_s2a g1p_2 t2b dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p_s2b g1p_2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p_out mp dp vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.25 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ base ratio 0.84
xm1p_out0 mp g1p_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ t0 adds 8%, longer to offset the narrow-width gain
xm1p_s0a g1p_0 t0 dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p_s0b g1p_0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p_out1 mp g1p_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ t1 adds 16.6%
xm1p_s1a g1p_1 t1 dp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1p_s1b g1p_1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* FIRST MIRROR, HOLDN SIDE
xm1n_in dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4.62 l=0.25 ad=1.34 as=1.34 pd=9.82 ps=9.82
xm1n_in2 dn g1n_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.407 l=0.25 ad=0.408 as=0.408 pd=3.394 ps=3.394
xm1n_s2a g1n_2 t2b dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_s2b g1n_2 t2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_out mn dn vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.25 ad=1.462 as=1.462 pd=10.66 ps=10.66
xm1n_out0 mn g1n_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.33 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_s0a g1n_0 t0 dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_s0b g1n_0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_out1 mn g1n_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm1n_s1a g1n_1 t1 dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm1n_s1b g1n_1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CASCODE BIAS
xmcb_nsrc vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, a quarter of mb3
xmcb_n vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, leaves 0.15 to 0.3 V across the NMOS mirror outputs
xmcb_psnk vcp ng vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 uA, a quarter of mb1
xmcb_p vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, leaves 0.18 to 0.25 V across the PMOS mirror outputs

* SECOND MIRROR, HOLDP SIDE
xm2p_in mp mp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ short, so mp settles within the 1 ns before the pulse with t3 on
xm2p_out p3s mp vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ base ratio 1.43, for the detector gain that keeps the crossover with R1 of 1.78 kOhm
xm2p_out3 p3s g2p_3 vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.25 ad=1.195 as=1.195 pd=8.82 ps=8.82 $ t3 adds 0.96 of the base ratio
xm2p_s3a g2p_3 t3 mp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2p_s3b g2p_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2p_cas p3 vcn p3s vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as mn_cas, so both mirror outputs see the same drain voltage

* SECOND MIRROR, HOLDN SIDE
xm2n_in mn mn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2n_out nsink mn vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25 ad=1.247 as=1.247 pd=9.18 ps=9.18
xm2n_out3 nsink g2n_3 vss vss sky130_fd_pr__nfet_01v8 w=4.12 l=0.25 ad=1.195 as=1.195 pd=8.82 ps=8.82
xm2n_s3a g2n_3 t3 mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2n_s3b g2n_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2n_cas out vcn nsink vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ holds the sink current flat over vtune

* OUTPUT SOURCE
* Wide-swing cascode. The mirror gate is taken from the top of the input stack, so both lower devices sit at the same drain voltage.
xm3_in p3m p3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ wide, so the stack leaves vtune room up to 1.3 V at 1.71 V
xm3_inc p3 vcp p3m vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, little Vdsat on top of the mirror
xm3_out p3o p3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25 ad=5.22 as=5.22 pd=36.58 ps=36.58
xm3_outc out vcp p3o vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ holds the source current flat over vtune

* STEERING
xmon_n out pulse vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon_p out pulse_b vtune vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff_n out pulse_b dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_p out pulse dump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMP FOLLOWER
* Two stages, so dump sits within a few mV of vtune from 0.5 to 1.3 V. The off switch then has
* almost no voltage across it, which sets both the charge at the start of each pulse and the leakage.
xmf_tail ftail ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8 uA, same as mb1
xmf_in fo vtune ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ low Vt for vtune down to 0.5 V
xmf_fb fa dump ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmf_l1 fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf_l2 fo fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf_cs dump fo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low Vt keeps fo above the input pair's tail at vtune 1.3 V
xmf_sink dump ng vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=7.83 as=7.83 pd=57.9 ps=57.9 $ 64 uA, more than the pump can steer into dump
xrf_zero fo fz vss sky130_fd_pr__res_high_po w=1.41 l=4 $ about 1.1 kOhm, cancels the right-half-plane zero
xcf_comp fz dump sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 60 degrees with dump's 2 pF
xcf_dump dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, takes up the 4 GHz pump current while the sampler tracks
.ends sspd
