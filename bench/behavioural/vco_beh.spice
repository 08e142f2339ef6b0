.subckt vco_beh outp outn vtune b0 b1 b2 a0 a1 a2 ibias vdd vss f0=4e9 v0=0.835 kvco=365e6 amp=0.36 phase0=0
* The defaults are fitted to the oscillator bench at tt in band 3.

* PHASE INTEGRATOR
* The source is held off at time zero so the operating point has no runaway integrator.
bphase vss theta i = -2*pi*(f0 + kvco*(v(vtune, vss) - v0))*(time > 0 ? 1 : 0)
cphase theta vss 1
rphase theta vss 1e15

* TANK OUTPUTS
bp tp vss v = v(vdd, vss) + amp*sin(v(theta) + phase0)
bn tn vss v = v(vdd, vss) - amp*sin(v(theta) + phase0)
rp tp outp 50
rn tn outn 50

* CONTROL LOADS
rb0 b0 vss 1meg
rb1 b1 vss 1meg
rb2 b2 vss 1meg
ra0 a0 vss 1meg
ra1 a1 vss 1meg
ra2 a2 vss 1meg
rib ibias vss 10k
rvt vtune vss 1e12
.ends vco_beh
