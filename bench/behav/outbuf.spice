* Behavioural output buffer

.subckt outbuf_behav vdd vss in out
ain [in] [in_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=50e-12 fall_delay=50e-12
aout [in_d] [out] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=60p t_fall=60p
.ends outbuf_behav
