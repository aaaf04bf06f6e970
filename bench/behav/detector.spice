* Behavioural bang-bang detector

.subckt detector_behav vdd vss clk in inb early late
ain [clk in] [clk_d in_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
aff in_d clk_d null null early_d late_d flop
.model flop d_dff clk_delay=300e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
aout [early_d late_d] [early late] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends detector_behav
