* Behavioural bit driver

.subckt bitdrv_behav vdd vss in out
ain [in] [in_d] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
ainv in_d out_d inv
.model inv d_inverter rise_delay=1e-12 fall_delay=1e-12
aout [out_d] [out] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=60p t_fall=60p
.ends bitdrv_behav
