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
xrbias nr vss vss sky130_fd_pr__res_high_po w=1.41 l=32 $ same type and width as R1 in the filter
xmb3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmb4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* START-UP
xmsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
xmsu2 su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsu3 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT PAIR
xmtail tail ng vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=2 ad=3.915 as=3.915 pd=27.87 ps=27.87
xminp dp holdp tail vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same current density as mb1, so gm tracks 1/R
xminn dn holdn tail vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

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

* SECOND MIRROR, HOLDP SIDE
xm2p_in mp mp vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm2p_out p3 mp vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.35 ad=0.853 as=0.853 pd=6.46 ps=6.46 $ base ratio 7/10
xm2p_out3 p3 g2p_3 vss vss sky130_fd_pr__nfet_01v8 w=2.814 l=0.35 ad=0.816 as=0.816 pd=6.208 ps=6.208 $ t3 gain 1.85, set on the testbench
xm2p_s3a g2p_3 t3 mp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2p_s3b g2p_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND MIRROR, HOLDN SIDE
xm2n_in mn mn vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm2n_out out mn vss vss sky130_fd_pr__nfet_01v8 w=2.94 l=0.35 ad=0.853 as=0.853 pd=6.46 ps=6.46
xm2n_out3 out g2n_3 vss vss sky130_fd_pr__nfet_01v8 w=2.814 l=0.35 ad=0.816 as=0.816 pd=6.208 ps=6.208
xm2n_s3a g2n_3 t3 mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2n_s3b g2n_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT SOURCE
xm3_in p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_out out p3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STEERING
xmon_n out pulse vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon_p out pulse_b vtune vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoff_n out pulse_b dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_p out pulse dump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUMP FOLLOWER
xmf_tail ftail ng vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87 $ twice mb1
xmf_in fa vtune ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ low Vt for vtune down to 0.5 V
xmf_fb dump dump ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmf_l1 fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps mf_in saturated
xmf_l2 dump fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sspd
