.subckt lpf vtune vss
* R1
xr1 vtune nz vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4.0 kOhm; zero at 0.33 MHz with C1

* C1, 8 x 15 pF
xc1a nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4 $ 120 pF in eight plates of about 87 um
xc1b nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1c nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1d nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1e nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1f nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1g nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4
xc1h nz vss sky130_fd_pr__cap_mim_m3_1 w=86.4 l=86.4

* C2
xc2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF; pole near 20 MHz with R1
.ends lpf
