* Behavioural feedback divider, fixed at N = 20

.subckt divider_behav vdd vss clk ref arm n0 n1 n2 n3 n4 out
aclk [clk] [clk_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
adiv clk_d out_d fdiv
.model fdiv d_fdiv div_factor=20 high_cycles=10 i_count=0 rise_delay=500e-12 fall_delay=500e-12
aout [out_d] [out] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends divider_behav
