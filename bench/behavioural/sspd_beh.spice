.subckt sspd_beh vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss gm=29e-6 tp=1n tdel=1n
* SAMPLE AND HOLD
shp vcop hp refclkb vss swmod
shn vcon hn refclkb vss swmod
chp hp vss 100f
chn hn vss 100f
.model swmod sw vt=0.9 vh=0 ron=100 roff=1e12

* PULSE WINDOW
tdly1 refclk vss d1 vss z0=1k td={tdel}
rd1 d1 vss 1k
tdly2 refclk vss d2 vss z0=1k td={tdel+tp}
rd2 d2 vss 1k

* PUMP
bpump vss vtune i = gm*v(hp, hn)*(v(d1, vss) > 0.9 ? 1 : 0)*(v(d2, vss) < 0.9 ? 1 : 0)*(v(ss_en, vss) > 0.9 ? 1 : 0)

* INPUT LOADS
rck2 clk2g vss 1meg
rt0 t0 vss 1meg
rt1 t1 vss 1meg
rt2 t2 vss 1meg
rt3 t3 vss 1meg
.ends sspd_beh
