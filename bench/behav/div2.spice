* Behavioural divide-by-2

.subckt div2_behav vdd vss clk out outb
ain [clk] [clk_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
adiv clk_d half_d fdiv
.model fdiv d_fdiv div_factor=2 high_cycles=1 rise_delay=50e-12 fall_delay=50e-12
ainv half_d halfb_d inv
.model inv d_inverter rise_delay=1e-12 fall_delay=1e-12
aout [half_d halfb_d] [out outb] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends div2_behav
