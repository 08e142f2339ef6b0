.subckt pfd ref div up dn vdd vss
* FLIP-FLOPS
xffup ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xffdn div vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1

* RESET
* The flip-flop's own reset-to-output delay (about 170 ps) already holds the
* reset long enough for both outputs to settle, so no inverter pair is added.
xreset up dn vss vss vdd vdd rstb sky130_fd_sc_hd__nand2_1
.ends pfd
