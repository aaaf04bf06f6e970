* bosun-clock loop, analog part

* Every logic output reaches the analog blocks through one bit driver (an inverter), so the
* logic side feeds the inverted bits (_n). The spine root load sits outside, in the testbench.

.subckt bosun_analog vdd vss ref_pin en_n
+ coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5
+ fine_therm_n0 fine_therm_n1 fine_therm_n2 fine_therm_n3 fine_therm_n4 fine_therm_n5 fine_therm_n6 fine_therm_n7
+ fine_therm_n8 fine_therm_n9 fine_therm_n10 fine_therm_n11 fine_therm_n12 fine_therm_n13 fine_therm_n14
+ fine_bin_n0 fine_bin_n1 fine_bin_n2 fine_bin_n3
+ kick_slow_n0 kick_slow_n1 kick_slow_n2 kick_slow_n3 kick_slow_n4 kick_slow_n5 kick_slow_n6 kick_slow_n7
+ kick_fast_n0 kick_fast_n1 kick_fast_n2 kick_fast_n3 kick_fast_n4 kick_fast_n5 kick_fast_n6 kick_fast_n7
+ n_a_n0 n_a_n1 n_a_n2 n_a_n3 n_a_n4 arm_a_n n_b_n0 n_b_n1 n_b_n2 n_b_n3 n_b_n4 arm_b_n
+ clear_n slow fast disagree mismatch refb fb_a fb_b dco_out clk_out

* bit drivers
xdrv_en vdd vss en_n en bitdrv
xdrv_coarse0 vdd vss coarse_n0 coarse0 bitdrv
xdrv_coarse1 vdd vss coarse_n1 coarse1 bitdrv
xdrv_coarse2 vdd vss coarse_n2 coarse2 bitdrv
xdrv_coarse3 vdd vss coarse_n3 coarse3 bitdrv
xdrv_coarse4 vdd vss coarse_n4 coarse4 bitdrv
xdrv_coarse5 vdd vss coarse_n5 coarse5 bitdrv
xdrv_fine_therm0 vdd vss fine_therm_n0 fine_therm0 bitdrv
xdrv_fine_therm1 vdd vss fine_therm_n1 fine_therm1 bitdrv
xdrv_fine_therm2 vdd vss fine_therm_n2 fine_therm2 bitdrv
xdrv_fine_therm3 vdd vss fine_therm_n3 fine_therm3 bitdrv
xdrv_fine_therm4 vdd vss fine_therm_n4 fine_therm4 bitdrv
xdrv_fine_therm5 vdd vss fine_therm_n5 fine_therm5 bitdrv
xdrv_fine_therm6 vdd vss fine_therm_n6 fine_therm6 bitdrv
xdrv_fine_therm7 vdd vss fine_therm_n7 fine_therm7 bitdrv
xdrv_fine_therm8 vdd vss fine_therm_n8 fine_therm8 bitdrv
xdrv_fine_therm9 vdd vss fine_therm_n9 fine_therm9 bitdrv
xdrv_fine_therm10 vdd vss fine_therm_n10 fine_therm10 bitdrv
xdrv_fine_therm11 vdd vss fine_therm_n11 fine_therm11 bitdrv
xdrv_fine_therm12 vdd vss fine_therm_n12 fine_therm12 bitdrv
xdrv_fine_therm13 vdd vss fine_therm_n13 fine_therm13 bitdrv
xdrv_fine_therm14 vdd vss fine_therm_n14 fine_therm14 bitdrv
xdrv_fine_bin0 vdd vss fine_bin_n0 fine_bin0 bitdrv
xdrv_fine_bin1 vdd vss fine_bin_n1 fine_bin1 bitdrv
xdrv_fine_bin2 vdd vss fine_bin_n2 fine_bin2 bitdrv
xdrv_fine_bin3 vdd vss fine_bin_n3 fine_bin3 bitdrv
xdrv_kick_slow0 vdd vss kick_slow_n0 kick_slow0 bitdrv
xdrv_kick_slow1 vdd vss kick_slow_n1 kick_slow1 bitdrv
xdrv_kick_slow2 vdd vss kick_slow_n2 kick_slow2 bitdrv
xdrv_kick_slow3 vdd vss kick_slow_n3 kick_slow3 bitdrv
xdrv_kick_slow4 vdd vss kick_slow_n4 kick_slow4 bitdrv
xdrv_kick_slow5 vdd vss kick_slow_n5 kick_slow5 bitdrv
xdrv_kick_slow6 vdd vss kick_slow_n6 kick_slow6 bitdrv
xdrv_kick_slow7 vdd vss kick_slow_n7 kick_slow7 bitdrv
xdrv_kick_fast0 vdd vss kick_fast_n0 kick_fast0 bitdrv
xdrv_kick_fast1 vdd vss kick_fast_n1 kick_fast1 bitdrv
xdrv_kick_fast2 vdd vss kick_fast_n2 kick_fast2 bitdrv
xdrv_kick_fast3 vdd vss kick_fast_n3 kick_fast3 bitdrv
xdrv_kick_fast4 vdd vss kick_fast_n4 kick_fast4 bitdrv
xdrv_kick_fast5 vdd vss kick_fast_n5 kick_fast5 bitdrv
xdrv_kick_fast6 vdd vss kick_fast_n6 kick_fast6 bitdrv
xdrv_kick_fast7 vdd vss kick_fast_n7 kick_fast7 bitdrv
* each divider's modulus and arm come from its own flops and drivers, so one upset moves one divider
xdrv_n_a0 vdd vss n_a_n0 n_a0 bitdrv
xdrv_n_a1 vdd vss n_a_n1 n_a1 bitdrv
xdrv_n_a2 vdd vss n_a_n2 n_a2 bitdrv
xdrv_n_a3 vdd vss n_a_n3 n_a3 bitdrv
xdrv_n_a4 vdd vss n_a_n4 n_a4 bitdrv
xdrv_arm_a vdd vss arm_a_n arm_a bitdrv
xdrv_n_b0 vdd vss n_b_n0 n_b0 bitdrv
xdrv_n_b1 vdd vss n_b_n1 n_b1 bitdrv
xdrv_n_b2 vdd vss n_b_n2 n_b2 bitdrv
xdrv_n_b3 vdd vss n_b_n3 n_b3 bitdrv
xdrv_n_b4 vdd vss n_b_n4 n_b4 bitdrv
xdrv_arm_b vdd vss arm_b_n arm_b bitdrv
xdrv_clear vdd vss clear_n clear bitdrv

* reference buffer
xrefbuf vdd vss ref_pin refb refbuf

* oscillator
xdco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine_therm0 fine_therm1 fine_therm2 fine_therm3 fine_therm4 fine_therm5 fine_therm6 fine_therm7 fine_therm8 fine_therm9 fine_therm10 fine_therm11 fine_therm12 fine_therm13 fine_therm14
+ fine_bin0 fine_bin1 fine_bin2 fine_bin3
+ kick_slow0 kick_slow1 kick_slow2 kick_slow3 kick_slow4 kick_slow5 kick_slow6 kick_slow7
+ kick_fast0 kick_fast1 kick_fast2 kick_fast3 kick_fast4 kick_fast5 kick_fast6 kick_fast7 dco_out dco
Cwire_dco dco_out vss 30f $ wire from the DCO to the dividers, compare and divide-by-2, an estimate

* feedback dividers, one for each detector
xdiva vdd vss dco_out refb arm_a n_a0 n_a1 n_a2 n_a3 n_a4 fb_a divider
xdivb vdd vss dco_out refb arm_b n_b0 n_b1 n_b2 n_b3 n_b4 fb_b divider

* divider compare, read by the logic for resynchronisation
xcompare vdd vss dco_out fb_a fb_b clear mismatch compare

* bang-bang detectors and the sampler
xsplita vdd vss fb_a fbt_a fbb_a fbsplit
xsplitb vdd vss fb_b fbt_b fbb_b fbsplit
xdeta vdd vss refb fbt_a fbb_a early_a late_a detector
xdetb vdd vss refb fbt_b fbb_b early_b late_b detector
xsampler vdd vss early_a late_a early_b late_b slow fast disagree sampler

* output path
xdiv2 vdd vss dco_out half halfb div2
xoutbuf vdd vss half clk_out outbuf
.ends bosun_analog
