.subckt div16_beh clk q vdd vss
aclk [clk] [clkd] sense
adiv clkd qd sixteen
aout [qd] [q] drive
.model sense adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model sixteen d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=50e-12 fall_delay=50e-12)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
rvdd vdd vss 1meg
.ends div16_beh
