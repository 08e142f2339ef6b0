.subckt sspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss
* COMMON-MODE REFERENCE
* vcm sits one switch threshold below vmid, which takes the threshold's corner spread out of the
* point on the clock edge where the switches turn off. The follower runs at about 57 uA/um, where
* its Vgs hardly moves with temperature, so vcm does not follow the threshold's fall when hot. The
* switches then let go later on the edge when hot, against the hold nodes' growing lag.
xrmid_top vdd vmid vss sky130_fd_pr__res_high_po w=0.35 l=13.2 $ vmid at 0.69 of the supply, 45 kOhm in all
xrmid_bot vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=30
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcm vdd vmid vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ replica of the switches' threshold, narrow for its small temperature drift
xmcm_sink vcm ng vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=2 ad=7.83 as=7.83 pd=55.16 ps=55.16 $ 48 uA, so vcm also falls back within about 10 ns
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ holds vcm against the sampler kick

* SAMPLING CLOCKS
* The switches take the reference buffer's drivers directly, through a short poly resistor whose
* delay with the gates centres the zero on the refclk edge, and whose rise when hot offsets part of
* the hold nodes' lag. Each sampler's compensation devices take the other clock, so their charge
* cancels the switch's own.
xrgate refclkb track vss sky130_fd_pr__res_high_po w=12.5 l=0.95 $ about 58 Ohm
xrgate_dummy refclk track_dummy vss sky130_fd_pr__res_high_po w=12.5 l=0.95
cw_track track vss 6f $ estimated wiring
cw_track_dummy track_dummy vss 6f $ estimated wiring

* MAIN SAMPLER
xccp vcop acp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, coupling ratio about 0.55 onto the pair gate
xrbp acp vcm vss sky130_fd_pr__res_high_po w=0.69 l=5.4 $ about 3 kOhm, resets the coupled node within the 4 ns track phase
xmsp acp track holdp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87 $ low Vt and wide, tracking pole well above 4 GHz at ss
xmscp holdp track_dummy holdp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half the switch, cancels its channel charge
cw_acp acp vss 5f $ estimated wiring
cw_holdp holdp vss 5f $ estimated wiring
xccn vcon acn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbn acn vcm vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xmsn acn track holdn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmscn holdn track_dummy holdn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_acn acn vss 5f $ estimated wiring
cw_holdn holdn vss 5f $ estimated wiring

* DUMMY SAMPLER
xccp_dummy vcop acp_dummy sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbp_dummy acp_dummy vcm vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xmsp_dummy acp_dummy track_dummy holdp_dummy vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmscp_dummy holdp_dummy track holdp_dummy vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_acp_dummy acp_dummy vss 5f $ estimated wiring
cw_holdp_dummy holdp_dummy vss 5f $ estimated wiring
xccn_dummy vcon acn_dummy sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbn_dummy acn_dummy vcm vss sky130_fd_pr__res_high_po w=0.69 l=5.4
xmsn_dummy acn_dummy track_dummy holdn_dummy vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
xmscn_dummy holdn_dummy track holdn_dummy vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
cw_acn_dummy acn_dummy vss 5f $ estimated wiring
cw_holdn_dummy holdn_dummy vss 5f $ estimated wiring
xmtail_dummy tailsw_dummy pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ the dummy hold nodes carry the same pair and tail, so both samplers load the tank alike
xmtail_en_dummy tail_dummy ss_enb tailsw_dummy vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_dummy dp_dummy holdp_dummy tail_dummy tail_dummy sky130_fd_pr__pfet_01v8_lvt w=10 l=1.7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmpn_dummy dn_dummy holdn_dummy tail_dummy tail_dummy sky130_fd_pr__pfet_01v8_lvt w=10 l=1.7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmdp_dummy dp_dummy dp_dummy vss vss sky130_fd_pr__nfet_01v8_lvt w=10.92 l=0.5 nf=6 ad=1.847 as=1.847 pd=14.77 ps=14.77 $ the 26 diode units of the main side in one device
xmdn_dummy dn_dummy dn_dummy vss vss sky130_fd_pr__nfet_01v8_lvt w=10.92 l=0.5 nf=6 ad=1.847 as=1.847 pd=14.77 ps=14.77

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

xinv_q3n q3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_q3p q3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmff4_p1 ff4_a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_p2 ff4_x ck ff4_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n1 ff4_x q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff4_p3 ff4_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n2 ff4_y ff4_x ff4_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n3 ff4_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_p4 qb4 ff4_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff4_n4 qb4 ck ff4_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff4_n5 ff4_c ff4_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The last stage takes qb4, so q5 comes straight from its output stage and both
* pulse edges pass the NOR alone. This keeps the width at two clk2g periods.
xmff5_p1 ff5_a qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_p2 ff5_x ck ff5_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_n1 ff5_x qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmff5_p3 ff5_y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_n2 ff5_y ff5_x ff5_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_n3 ff5_b ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_p4 q5 ff5_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmff5_n4 q5 ck ff5_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff5_n5 ff5_c ff5_y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PULSE DECODE
* The inverter on q5 drives nothing. It matches the load that q3's inverter puts on qb3, so both
* pulse edges see the same delay.
xinv_q5n q5_load q5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_q5p q5_load q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnor_p1 nor_a qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnor_p2 pulse q5 nor_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnor_n1 pulse qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xmnor_n2 pulse q5 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xinv_pulsen pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
xinv_pulsep pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PUMP ENABLE AND TRIM INVERTERS
xinv_ss_enn ss_enb ss_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_ss_enp ss_enb ss_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_t0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_t1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_t2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_t3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_t3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CONSTANT-GM BIAS
xmb1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ well on source, gm*R1 holds within about 1.3% over corner and temperature
xmb2 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61 $ four times mb1, well on its own source
* Four segments of exactly the geometry of R1 in the filter, heads included, so gm*R1 holds over
* the resistor corner and temperature.
xrbias1 vdd nr1 vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrbias2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrbias3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xrbias4 nr3 pr vss sky130_fd_pr__res_high_po w=1.41 l=6.5
xmb3 ng ng vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ sized so every device on ng keeps the first cut currents
xmb4 pg ng vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87

* START-UP
xmsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, l=20 has no valid ss model bin
xmsu2 su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsu3 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
xmtail tailsw pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45 $ 2.5 times mb1, 24 uA a branch
xmtail_en tail ss_enb tailsw vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pump current off with ss_en low
xmpp dp holdp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ a third of the first cut's W/L, so gm holds over the +-90 mV held at +-10 ps, and its area keeps the hold-node transfer
xmpn dn holdn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.7 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

* FIRST MIRROR, HOLDP SIDE
* Every device is one repeated unit, because the kit scales each device's corner shift of Vt by its
* own W and L. The ratios are then counts at every corner.
xm1p_d1 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode with t2 high, 19 units
xm1p_d2 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d3 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d4 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d5 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d6 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d7 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d8 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d9 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d10 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d11 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d12 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d13 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d14 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d15 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d16 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d17 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d18 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d19 dpc dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_1 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t2 low adds 7 units to the diode, 26/19 = 1.368
xm1p_d2_2 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_3 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_4 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_5 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_6 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_d2_7 dpc g1p_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o1 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ base output, 24 units at code 8 against the 26-unit diode
xm1p_o2 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o3 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o4 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o5 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o6 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o7 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o8 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o9 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o10 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o11 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o12 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_o13 psnk dp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t0_1 psnk g1p_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t0 adds 1/13
xm1p_t1_1 psnk g1p_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 adds 2/13
xm1p_t1_2 psnk g1p_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_1 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t3 adds 11/13, so code 8 is 24 units
xm1p_t3_2 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_3 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_4 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_5 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_6 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_7 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_8 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_9 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_10 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t3_11 psnk g1p_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_t03_1 psnk g1p_03 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t0 with t3 adds 1/11 of the t3 bank
xm1p_t13_1 psnk g1p_13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 with t3 adds 2/11 of the t3 bank
xm1p_t13_2 psnk g1p_13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s2a g1p_2 t2b dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s2b g1p_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s3a g1p_3 t3 dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s3b g1p_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s0a g1p_0 t0 dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s0b g1p_0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s1a g1p_1 t1 dp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s1b g1p_1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s03a g1p_03 t0 g1p_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s03b g1p_03 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s13a g1p_13 t1 g1p_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p_s13b g1p_13 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FIRST MIRROR, HOLDN SIDE
xm1n_d1 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d3 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d4 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d5 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d6 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d7 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d8 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d9 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d10 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d11 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d12 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d13 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d14 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d15 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d16 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d17 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d18 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d19 dnc dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_1 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_2 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_3 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_4 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_5 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_6 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_d2_7 dnc g1n_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o1 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o2 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o3 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o4 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o5 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o6 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o7 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o8 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o9 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o10 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o11 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o12 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_o13 nsnk dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t0_1 nsnk g1n_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t1_1 nsnk g1n_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t1_2 nsnk g1n_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_1 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_2 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_3 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_4 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_5 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_6 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_7 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_8 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_9 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_10 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t3_11 nsnk g1n_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t03_1 nsnk g1n_03 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t13_1 nsnk g1n_13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_t13_2 nsnk g1n_13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s2a g1n_2 t2b dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s2b g1n_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s3a g1n_3 t3 dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s3b g1n_3 t3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s0a g1n_0 t0 dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s0b g1n_0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s1a g1n_1 t1 dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s1b g1n_1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s03a g1n_03 t0 g1n_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s03b g1n_03 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s13a g1n_13 t1 g1n_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1n_s13b g1n_13 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE BIAS
xmcb_nsrc vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcb_n vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, leaves 0.2 to 0.4 V across the NMOS mirror units
xmcb_psnk vcp ng vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcb_p vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, holds the source mirror about 0.2 V into saturation
* Both cascode gates swing with their sources through the gate capacitance, and their weak diodes
* took several ns to recover at ss and -40 C. The MIMs hold them.
xccn_bias vcn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccp_bias vcp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* CASCODES AND SOURCE MIRROR
* The holdp side sinks from the output through its own mirror alone. The holdn side sources
* into it through a wide-swing PMOS mirror, so a positive sample sources current into vtune.
* The diode units sit under a cascode of the same bias and density as the outputs', so units on
* both sides see the same drain voltage and the ratio is their count at every corner.
xmcas_pin dp vcn dpc vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 26 units' current at the density of mcas_p at code 8
xmcas_nin dn vcn dnc vss sky130_fd_pr__nfet_01v8 w=11.6 l=0.5 ad=3.364 as=3.364 pd=23.78 ps=23.78
xmcas_p out vcn psnk vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 ad=3.103 as=3.103 pd=21.98 ps=21.98 $ same as mcas_n, so both mirror outputs see the same drain voltage
xmcas_n pd vcn nsnk vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 ad=3.103 as=3.103 pd=21.98 ps=21.98
xm3_in p3m pd vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=0.3 ad=2.987 as=2.987 pd=21.18 ps=21.18 $ wide, so the stack leaves vtune room up to 1.3 V at 1.71 V
xm3_inc pd vcp p3m vdd sky130_fd_pr__pfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ short, so p3m is fast and the wide-swing loop through pd does not ring
xm3_out p3o pd vdd vdd sky130_fd_pr__pfet_01v8 w=10.3 l=0.3 ad=2.987 as=2.987 pd=21.18 ps=21.18
xm3_outc out vcp p3o vdd sky130_fd_pr__pfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58
cw_pulse pulse vss 5f $ estimated wiring
cw_pulse_b pulse_b vss 5f $ estimated wiring
cw_ck ck vss 5f $ estimated wiring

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
