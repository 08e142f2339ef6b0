.subckt tspc2_beh clk q qb vdd vss
aclk [clk] [clkd] sense
adiv clkd qd half
ainv qd qbd flip
aout [qd qbd] [q qb] drive
.model sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model flip d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
rvdd vdd vss 1meg
.ends tspc2_beh
