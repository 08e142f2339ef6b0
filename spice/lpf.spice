.subckt lpf vtune vss
* R1
xr1 vtune nz vss sky130_fd_pr__res_high_po w=1.41 l=6.5 $ 1.78 kOhm, the detector gain is scaled up to match; the bias resistor in sspd uses this geometry

* C1, 18 x 15 pF
xc1a nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4 $ 270 pF in eighteen plates of about 87 um, zero at 0.33 MHz with R1
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1e nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1f nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1g nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1h nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1i nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1j nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1k nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1l nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1m nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1n nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1o nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1p nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1q nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1r nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4

* C2
* Most of the shunt capacitance on vtune is the varactor load of the oscillator (2.4 to 3.4 pF
* at 20 MHz at vtune 0.5 V over corners), so C2 is small and the high pole stays near 25 MHz.
xc2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 $ 0.4 pF
.ends lpf
