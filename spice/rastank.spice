.subckt rastank refin clkp clkn fdiv lclk fired slip amp_hi en ss_en help_en preset b0 b1 b2 a0 a1 a2 t0 t1 t2 t3 s0 s1 s2 s3 vdd vss
* BIAS AND REFERENCE
xbias en ivco icml1 icml2 ihelp vdd vss bias
xref refin refclk refclkb vdd vss refbuf
xlbuf refclk lclk_clk vdd vss clkbuf $ the divider's two states load refclk unequally
xlclk lclk_clk lclk lclkb vdd vss tspc2

* OSCILLATOR AND BUFFERS
xvco vcop vcon vtune b0 b1 b2 a0 a1 a2 ivco vdd vss vco
xadc vcop vcon clkp clkn icml1 vdd vss cml2cmos
xdbuf vcop vcon dclk dclkb icml2 vdd vss cml2cmos
xamp vcop vcon lclk s0 s1 s2 s3 amp_hi vdd vss ampdet

* SUB-SAMPLING PATH
xsspd vcop vcon refclk refclkb clk2g ss_en t0 t1 t2 t3 vtune vdd vss sspd
xlpf vtune vss lpf

* HELPER PATH
xdiv2 dclk clk2g clk2gb vdd vss tspc2
xdiv16 clk2g pdiv vdd vss div16
xfdiv pdiv fdiv fdivb vdd vss tspc2
xpfd refclk pdiv up dn vdd vss pfd
xhelp up dn help_en preset vtune fired slip ihelp vdd vss helpcp

* WIRING
cw_vcop vcop vss 20f $ estimated wiring
cw_vcon vcon vss 20f $ estimated wiring
cw_refclk refclk vss 50f $ estimated wiring
cw_refclkb refclkb vss 30f $ estimated wiring
cw_clk2g clk2g vss 15f $ estimated wiring
cw_dclk dclk vss 10f $ estimated wiring
cw_pdiv pdiv vss 15f $ estimated wiring
cw_up up vss 10f $ estimated wiring
cw_dn dn vss 10f $ estimated wiring
cw_vtune vtune vss 30f $ estimated wiring
.ends rastank
