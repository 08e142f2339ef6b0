.subckt helpcp up dn help_en preset vtune fired slip ibias vdd vss
* BIAS
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 50 uA reference diode, unit of the sink mirror
xmb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmb2 pbias pbias bsrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ pfet diode at 50 uA, unit of the source mirror
xmb3 bsrc vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always on, 1/20 of mpe so the diode sees about the mirror's source drop
xcb0 ibias vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the bias lines while the pump and delay line switch
xcb1 vdd pbias sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ sized for the 1 mA mirror
xrng ibias ngate vss sky130_fd_pr__res_high_po w=0.35 l=19.6 $ isolates the delay line bias from the kick of the sink mirror
xcb2 ngate vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ sized for the 1 mA mirror

* INPUT DECODE
xiubn upb up vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xiubp upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xidbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xidbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnup0 nu_0 upb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnup1 netup dn nu_0 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnun0 netup upb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnun1 netup dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xndp0 nd_0 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndp1 netdn up nd_0 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xndn0 netdn dnb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xndn1 netdn up vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnxp0 nx_0 netup vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnxp1 netb netdn nx_0 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnxn0 netb netup vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnxn1 netb netdn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xinxn net netb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinxp net netb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihen help_enb help_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xihep help_enb help_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xnpep0 npe_0 help_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnpep1 pump_en preset npe_0 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnpen0 pump_en help_enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnpen1 pump_en preset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xiprn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xiprp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xipon preset_on presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nfet divider switches
xipop preset_on presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xipgn preset_gate preset_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pfet divider switches
xipgp preset_gate preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipen pump_enb pump_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xipep pump_enb pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* DELAY LINE
* Each stage discharges its node with a mirrored current and recharges it at full strength, so only the leading edge of a net pulse is delayed and the line clears within the PFD reset pulse.
xml1p line1a net vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1n line1a net line1s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1s line1s ibias vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=0.5 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ starved to 83 uA, centres the dead zone in 200 to 400 ps
xcl1 line1a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ sets the pump dead zone
xil1n tap1 line1a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil1p tap1 line1a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml2p line2a tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2n line2a tap1 line2s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2s line2s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl2 line2a vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ with xcl3, puts fired 100 ps past the dead zone and below 600 ps
xil2n tap2 line2a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil2p tap2 line2a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml3p line3a tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3n line3a tap2 line3s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml3s line3s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl3 line3a vss sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2 $ see xcl2
xil3n tap3 line3a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil3p tap3 line3a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml4p line4a tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4n line4a tap3 line4s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml4s line4s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl4 line4a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45 $ stages 4 to 9 set the slip threshold, centred between ss at -40 C and ff at 125 C
xil4n tap4 line4a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil4p tap4 line4a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml5p line5a tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5n line5a tap4 line5s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml5s line5s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl5 line5a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xil5n tap5 line5a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil5p tap5 line5a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml6p line6a tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6n line6a tap5 line6s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml6s line6s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl6 line6a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xil6n tap6 line6a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil6p tap6 line6a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml7p line7a tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml7n line7a tap6 line7s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml7s line7s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl7 line7a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xil7n tap7 line7a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil7p tap7 line7a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml8p line8a tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml8n line8a tap7 line8s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml8s line8s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl8 line8a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xil8n tap8 line8a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil8p tap8 line8a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xml9p line9a tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml9n line9a tap8 line9s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml9s line9s ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcl9 line9a vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xil9n tap9 line9a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xil9p tap9 line9a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* PUMP GATING
xgun0 gu_0 pump_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgun1 gu_1 tap1 gu_0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgun2 up_gate1 netup gu_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgup0 up_gate1 netup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgup1 up_gate1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgup2 up_gate1 pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgub1n up_gate2 up_gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgub1p up_gate2 up_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgub2n up_gate up_gate2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgub2p up_gate up_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgdn0 gd_0 pump_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgdn1 gd_1 tap1 gd_0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgdn2 dn_gate1 netdn gd_1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgdp0 dn_gate1 netdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp1 dn_gate1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdp2 dn_gate1 pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdb1n dn_gate2 dn_gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdb1p dn_gate2 dn_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdb2n dn_gate3 dn_gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgdb2p dn_gate3 dn_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdb3n dn_gate dn_gate3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdb3p dn_gate dn_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PUMP
* While the pump is disabled both mirrors are switched off at their sources and each switch's inner node
* is pulled to the far rail, so the switch sees a reverse gate drive of at least 0.4 V from vtune and
* leaks only through its vtune-side junction. Inner drains keep the field edge on vtune short.
xmpe psrc pump_enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127.0 ps=137.5 $ source switch, about 13 Ohm, keeps headroom at vtune 1.3 V
xmpo pdrain pbias psrc vdd sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=37 ad=22.04 as=22.04 pd=163.0 ps=163.0 $ 18.5 x mb2, 1 mA measured at vtune 0.9 V, the helper crossover with the rescaled filter
xmpd pdrain pump_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inner node to vss when disabled
xmpsw vtune up_gate pdrain vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ within 8% of the mid-range current at vtune 1.3 V; inner drains on vtune
xmnsw vtune dn_gate ndrain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ within 5% of the mid-range current at vtune 0.5 V; inner drains on vtune
xmbal vtune vdd vtune vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ p+ field edge in the n-well sources what the n+ drains on vtune sink
xmnu ndrain pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inner node to vdd when disabled
xmno ndrain ngate nsrc vss sky130_fd_pr__nfet_01v8 w=84 l=0.5 nf=42 ad=12.18 as=12.76 pd=96.2 ps=100.8 $ 21 x mb0, 1 mA measured at vtune 0.9 V
xmne nsrc pump_en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=51.6 ps=61.92 $ source switch, about 10 Ohm

* FLAGS
xgfn0 gf_0 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgfn1 fired_b net gf_0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgfp0 fired_b net vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xgfp1 fired_b tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xifn fired fired_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifp fired fired_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgsn0 gs_0 tap9 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgsn1 slip_b net gs_0 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xgsp0 slip_b net vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xgsp1 slip_b tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xisn slip slip_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisp slip slip_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET DIVIDER
* Vtune is the divider midpoint. Each end switch is split in two, and while preset is low the middle node
* is pulled to the far rail, so the outer device of each pair is held off by a gate at least 0.4 V beyond
* its vtune-side terminal.
xmpp1 pmid preset_gate vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ about 70 Ohm on
xmpp2 ptop preset_gate pmid vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ outer switch, inner drains on ptop
xmpk pmid preset_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ middle node to vss when off
xrpt ptop vtune vss sky130_fd_pr__res_high_po w=5.73 l=10.3 $ trimmed against the switches so vtune sits at 0.9 V
xrpb vtune nbot vss sky130_fd_pr__res_high_po w=5.73 l=9.1 $ legs of about 600 Ohm, 1.2 mA only while preset is high
xmpn2 nbot preset_on nmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ outer switch, shared drain on nbot
xmpn1 nmid preset_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 110 Ohm on
xmnk nmid preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ middle node to vdd when off

* WIRING
cw_vtune vtune vss 20f $ estimated wiring
cw_up_gate up_gate vss 5f $ estimated wiring
cw_dn_gate dn_gate vss 5f $ estimated wiring
cw_net net vss 2f $ estimated wiring
cw_line1 line1a vss 1f $ estimated wiring
cw_line2 line2a vss 1f $ estimated wiring
cw_line3 line3a vss 1f $ estimated wiring
cw_line4 line4a vss 1f $ estimated wiring
cw_line5 line5a vss 1f $ estimated wiring
cw_line6 line6a vss 1f $ estimated wiring
cw_line7 line7a vss 1f $ estimated wiring
cw_line8 line8a vss 1f $ estimated wiring
cw_line9 line9a vss 1f $ estimated wiring
.ends helpcp
