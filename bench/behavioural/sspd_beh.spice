.subckt sspd_beh vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss gm=30e-6 tp=1n tdel=1n
* SAMPLE AND HOLD
* A smooth conductance keeps the solver away from the hard edge of an ideal switch.
btp vcop hp i = v(vcop, hp)*1e-2/(1 + exp(-(v(refclkb, vss) - 0.9)/0.03))
btn vcon hn i = v(vcon, hn)*1e-2/(1 + exp(-(v(refclkb, vss) - 0.9)/0.03))
chp hp vss 100f
chn hn vss 100f

* PULSE WINDOW
tdly1 refclk vss d1 vss z0=1k td={tdel}
rd1 d1 vss 1k
tdly2 refclk vss d2 vss z0=1k td={tdel+tp}
rd2 d2 vss 1k

* PUMP
bpump vss vtune i = gm*v(hp, hn)/((1 + exp(-(v(d1, vss) - 0.9)/0.03))*(1 + exp((v(d2, vss) - 0.9)/0.03))*(1 + exp(-(v(ss_en, vss) - 0.9)/0.03)))

* INPUT LOADS
rck2 clk2g vss 1meg
rt0 t0 vss 1meg
rt1 t1 vss 1meg
rt2 t2 vss 1meg
rt3 t3 vss 1meg
.ends sspd_beh
