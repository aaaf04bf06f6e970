* Behavioural sampler

.subckt sampler_behav vdd vss early_a late_a early_b late_b slow fast disagree
ain [early_a late_a early_b late_b] [ea la eb lb] sense
.model sense adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
aslow [ea eb] slow_d and2
afast [la lb] fast_d and2
ax1 [ea lb] x1 and2
ax2 [la eb] x2 and2
adis [x1 x2] dis_d or2
.model and2 d_and rise_delay=1e-12 fall_delay=1e-12
.model or2 d_or rise_delay=1e-12 fall_delay=1e-12
aout [slow_d fast_d dis_d] [slow fast disagree] drive
.model drive dac_bridge out_low=0 out_high=1.8 t_rise=40p t_fall=40p
.ends sampler_behav
