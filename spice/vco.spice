.subckt vco outp outn vtune b0 b1 b2 a0 a1 a2 ibias vdd vss k=0.79 q=11
* PRIMARY COIL
* Centre-tapped halves, 0.29 nH each with 0.6 mutual coupling, so 0.93 nH across outp and outn.
* Series loss is wL/q taken at 4 GHz.
lpa outp pa 0.29n
rpa pa vdd {25.133e9*0.29n/q}
rpb vdd pb {25.133e9*0.29n/q}
lpb pb outn 0.29n
kpp lpa lpb 0.6

* SECONDARY COIL
ls sec_p sa 0.9n
rs sa sec_n {25.133e9*0.9n/q}
* Each half couples at k*sqrt((1+0.6)/2), so k is the coupling of the whole primary to the secondary.
kpas lpa ls {k*0.8944}
kpbs lpb ls {k*0.8944}

* COIL PARASITICS
csub_p outp vss 25f $ substrate, estimated
csub_n outn vss 25f
csub_sp sec_p vss 20f
csub_sn sec_n vss 20f
cwind_p outp sec_p 10f $ interwinding, estimated
cwind_n outn sec_n 10f
cturn_p outp outn 8f $ interturn, estimated
cturn_s sec_p sec_n 8f

* SECONDARY TANK
xcs sec_p sec_n sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2 $ 0.46 pF, secondary alone near 7.7 GHz
xrsec_p sec_p vss vss sky130_fd_pr__res_high_po w=0.35 l=196 $ 200 kOhm DC return, 0.25% of tank loss; wins back part of the Q the bank bias costs
xrsec_n sec_n vss vss sky130_fd_pr__res_high_po w=0.35 l=196

* FIXED CAPACITANCE
xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 0.22 pF differential, centres the band union

* CROSS-COUPLED PAIR
* The body is tied to the tail (isolated p-well in deep n-well) to keep drain to body under 1.98 V at the swing peak.
xm1 outp outn tail tail sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.48 as=22.48 pd=164 ps=164 $ gm 19 mS at 1.47 mA, small-signal loop gain 2.6 at tt with q 10
xm2 outn outp tail tail sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.48 as=22.48 pd=164 ps=164

* TAIL MIRROR
xmref ibias ibias sref vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 50 uA
xmrefsw sref vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the drop of the trim switches
xmbase tail ibias vss vss sky130_fd_pr__nfet_01v8 w=70 l=1 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44 $ 35 units, 1.85 mA fixed base

* TAIL TRIM
xmseg0 tail ibias seg0 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units, 0.26 mA
xmsw0 seg0 a0 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ same drop as mrefsw
xmseg1 tail ibias seg1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=3.19 as=3.19 pd=25.19 ps=25.19 $ 10 units, 0.53 mA
xmsw1 seg1 a1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmseg2 tail ibias seg2 vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.09 pd=48.09 ps=48.09 $ 20 units, 1.06 mA
xmsw2 seg2 a2 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=24.36 as=24.36 pd=174.1 ps=174.1

* BIAS LADDER
* Eighteen equal steps, so tapN sits at N/18 of vdd (0.1 V a step at 1.8 V), with step 4 split in
* two halves for tap4h. The varactor gates lose a few mV of bias to rectification whenever the swing
* changes and recover through this ladder. At 370 Ohm a step the taps themselves sagged and set
* about 40% of the 26 ns recovery, so the steps are a quarter of that.
xrlad0 tap1 vss vss sky130_fd_pr__res_high_po w=11.4 l=2 $ about 92 Ohm, 1.08 mA in the ladder
xrlad1 tap2 tap1 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad2 tap3 tap2 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad3 tap4 tap3 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad4a tap4h tap4 vss sky130_fd_pr__res_high_po w=22.8 l=2 $ half step, tap4h for the bank drains
xrlad4b tap5 tap4h vss sky130_fd_pr__res_high_po w=22.8 l=2
xrlad5 tap6 tap5 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad6 tap7 tap6 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad7 tap8 tap7 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad8 tap9 tap8 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad9 tap10 tap9 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad10 tap11 tap10 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad11 tap12 tap11 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad12 tap13 tap12 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad13 tap14 tap13 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad14 tap15 tap14 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad15 tap16 tap15 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad16 tap17 tap16 vss sky130_fd_pr__res_high_po w=11.4 l=2
xrlad17 vdd tap17 vss sky130_fd_pr__res_high_po w=11.4 l=2
xcdec4h tap4h vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, several times the gates it feeds
xcdec8 tap8 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcdec10 tap10 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcdec12 tap12 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcdec15 tap15 vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* VARACTOR GROUPS
* Gates are AC-coupled to the tank and biased from the ladder, wells sit on vtune, so capacitance falls as vtune rises.
* The four biases are staggered and the group sizes weighted so that Kvco stays flat from 0.5 to 1.3 V.
xcc_p0 outp vg_p0 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6 $ 1.1 pF, several times the varactor
xvar_p0 vg_p0 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=147 $ tuning near 0.55 V
xrvb_p0 vg_p0 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=9.3 $ 10 kOhm, gate bias settles in about 30 ns for 4% of tank Q
xcc_n0 outn vg_n0 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_n0 vg_n0 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=147
xrvb_n0 vg_n0 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_p1 outp vg_p1 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_p1 vg_p1 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=57 $ tuning near 0.75 V
xrvb_p1 vg_p1 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_n1 outn vg_n1 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_n1 vg_n1 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=57
xrvb_n1 vg_n1 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_p2 outp vg_p2 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_p2 vg_p2 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=80 $ tuning near 0.95 V
xrvb_p2 vg_p2 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_n2 outn vg_n2 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_n2 vg_n2 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=80
xrvb_n2 vg_n2 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_p3 outp vg_p3 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_p3 vg_p3 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=215 $ tuning near 1.25 V
xrvb_p3 vg_p3 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=9.3
xcc_n3 outn vg_n3 sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6
xvar_n3 vg_n3 vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.15 vm=215
xrvb_n3 vg_n3 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=9.3

* BAND BANK
* One series switch per bit between the two plates, drains held at tap4h (0.45 V at 1.8 V). An opening
* switch pushes its channel charge onto the drains, which drop about 0.4 V and recover only through
* 50 kOhm, so the MIM sees that drop on top of the swing. At 0.4 V that reached 1.99 V at ff and -40 C.
* A higher bias costs switch overdrive, so half a step was taken.
xcb_p0 outp bk_p0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ 0.19 pF, about 2% a step
xcb_n0 outn bk_n0 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75
xmbk0 bk_p0 b0 bk_n0 vss sky130_fd_pr__nfet_01v8 w=77 l=0.15 nf=4 ad=13.96 as=13.96 pd=97.7 ps=97.7 $ switch Q near 25 at 4 GHz
xrbk_p0 bk_p0 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
xrbk_n0 bk_n0 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
xcb_p1 outp bk_p1 sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
xcb_n1 outn bk_n1 sky130_fd_pr__cap_mim_m3_1 w=13.79 l=13.79
xmbk1 bk_p1 b1 bk_n1 vss sky130_fd_pr__nfet_01v8 w=154 l=0.15 nf=8 ad=25.12 as=25.12 pd=175.9 ps=175.9
xrbk_p1 bk_p1 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
xrbk_n1 bk_n1 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
xcb_p2 outp bk_p2 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xcb_n2 outn bk_n2 sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5
xmbk2 bk_p2 b2 bk_n2 vss sky130_fd_pr__nfet_01v8 w=308 l=0.15 nf=16 ad=47.45 as=47.45 pd=332.2 ps=332.2
xrbk_p2 bk_p2 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
xrbk_n2 bk_n2 tap4h vss sky130_fd_pr__res_high_po w=0.35 l=49
.ends vco
