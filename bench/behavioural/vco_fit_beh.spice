.subckt vco_fit_beh outp outn vtune clk2g pdiv vdd vss f0=4e9 v0=0.83 kvco=365e6 amp=0.36 phase0=0
+ delay=100e-12 cshunt=1p rbranch=18k cbranch=2p rout=50 fstep=0 tstep=1
* Every parameter is fitted by the compare bench to the transistor oscillator and dividers at its corner.

* PHASE INTEGRATOR
* Only the deviation from f0 is integrated, so the node stays near zero and the solver's
* relative tolerance keeps its meaning over a long run. The source is held off at time zero
* so the operating point has no runaway integrator.
bphase vss phi i = 2*pi*(kvco*(v(vtune, vss) - v0) + fstep*(time > tstep ? 1 : 0))*(time > 0 ? 1 : 0)
cphase phi vss 1
rphase phi vss 1e15

* TANK
bp tp vss v = v(vdd, vss) + amp*sin(2*pi*f0*time + v(phi) + phase0)
bn tn vss v = v(vdd, vss) - amp*sin(2*pi*f0*time + v(phi) + phase0)
rp tp outp {rout}
rn tn outn {rout}

* VARACTOR LOAD ON VTUNE
* A shunt part and one series branch, because the varactor gates are biased through resistors
* and the load falls with frequency.
cvt vtune vss {cshunt}
rvt vtune vtb {rbranch}
cvtb vtb vss {cbranch}

* DIVIDERS
* The divide-by-two output rises delay after a rising crossing of outp - outn. The steepness
* gives edges of about 30 ps, the divide-by-32 output about 50 ps.
bd2 d2 vss v = v(vdd, vss)/2*(1 + tanh(3.7*sin((2*pi*f0*(time - delay) + v(phi) + phase0)/2)))
rd2 d2 clk2g 1k
bd32 d32 vss v = v(vdd, vss)/2*(1 + tanh(35*sin((2*pi*f0*(time - delay) + v(phi) + phase0)/32)))
rd32 d32 pdiv 1k
.ends vco_fit_beh
