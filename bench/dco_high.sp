* DCO highest frequency

.options method=trap

* supply
Vsupply vdd 0 {vdd}

* enable from a logic-like source, 50 ps edges through 1 kohm
Ven en_source 0 pulse(0 {vdd} 100p 50p 50p 1 2)
Ren en_source en 1k

* the line driver of the level above, which is not part of the DCO
.include $ROOT/ip/bitdrv.spice

* control lines through their bit drivers
* A bitdrv inverts, so an input tied to vdd holds its line low and one tied to ground holds it high.
* coarse code 0
Xcoarse0_driver vdd 0 vdd coarse0 bitdrv
Xcoarse1_driver vdd 0 vdd coarse1 bitdrv
Xcoarse2_driver vdd 0 vdd coarse2 bitdrv
Xcoarse3_driver vdd 0 vdd coarse3 bitdrv
Xcoarse4_driver vdd 0 vdd coarse4 bitdrv
Xcoarse5_driver vdd 0 vdd coarse5 bitdrv

* fine code 0
Xfine_therm0_driver vdd 0 vdd fine_therm0 bitdrv
Xfine_therm1_driver vdd 0 vdd fine_therm1 bitdrv
Xfine_therm2_driver vdd 0 vdd fine_therm2 bitdrv
Xfine_therm3_driver vdd 0 vdd fine_therm3 bitdrv
Xfine_therm4_driver vdd 0 vdd fine_therm4 bitdrv
Xfine_therm5_driver vdd 0 vdd fine_therm5 bitdrv
Xfine_therm6_driver vdd 0 vdd fine_therm6 bitdrv
Xfine_therm7_driver vdd 0 vdd fine_therm7 bitdrv
Xfine_therm8_driver vdd 0 vdd fine_therm8 bitdrv
Xfine_therm9_driver vdd 0 vdd fine_therm9 bitdrv
Xfine_therm10_driver vdd 0 vdd fine_therm10 bitdrv
Xfine_therm11_driver vdd 0 vdd fine_therm11 bitdrv
Xfine_therm12_driver vdd 0 vdd fine_therm12 bitdrv
Xfine_therm13_driver vdd 0 vdd fine_therm13 bitdrv
Xfine_therm14_driver vdd 0 vdd fine_therm14 bitdrv
Xfine_bin0_driver vdd 0 vdd fine_bin0 bitdrv
Xfine_bin1_driver vdd 0 vdd fine_bin1 bitdrv
Xfine_bin2_driver vdd 0 vdd fine_bin2 bitdrv
Xfine_bin3_driver vdd 0 vdd fine_bin3 bitdrv

* kick hold, slow half 0
Xkick_slow0_driver vdd 0 vdd kick_slow0 bitdrv
Xkick_slow1_driver vdd 0 vdd kick_slow1 bitdrv
Xkick_slow2_driver vdd 0 vdd kick_slow2 bitdrv
Xkick_slow3_driver vdd 0 vdd kick_slow3 bitdrv
Xkick_slow4_driver vdd 0 vdd kick_slow4 bitdrv
Xkick_slow5_driver vdd 0 vdd kick_slow5 bitdrv
Xkick_slow6_driver vdd 0 vdd kick_slow6 bitdrv
Xkick_slow7_driver vdd 0 vdd kick_slow7 bitdrv

* kick hold, fast half 255
Xkick_fast0_driver vdd 0 0 kick_fast0 bitdrv
Xkick_fast1_driver vdd 0 0 kick_fast1 bitdrv
Xkick_fast2_driver vdd 0 0 kick_fast2 bitdrv
Xkick_fast3_driver vdd 0 0 kick_fast3 bitdrv
Xkick_fast4_driver vdd 0 0 kick_fast4 bitdrv
Xkick_fast5_driver vdd 0 0 kick_fast5 bitdrv
Xkick_fast6_driver vdd 0 0 kick_fast6 bitdrv
Xkick_fast7_driver vdd 0 0 kick_fast7 bitdrv

Xdco vdd 0 en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine_therm0 fine_therm1 fine_therm2 fine_therm3
+ fine_therm4 fine_therm5 fine_therm6 fine_therm7 fine_therm8 fine_therm9 fine_therm10
+ fine_therm11 fine_therm12 fine_therm13 fine_therm14 fine_bin0 fine_bin1 fine_bin2 fine_bin3
+ kick_slow0 kick_slow1 kick_slow2 kick_slow3 kick_slow4 kick_slow5 kick_slow6 kick_slow7
+ kick_fast0 kick_fast1 kick_fast2 kick_fast3 kick_fast4 kick_fast5 kick_fast6 kick_fast7 out dco

* next stages: two divider clock inputs, the compare block and the divide-by-2, taken as four
* TSPC clock inputs of 1 um NMOS and 2 um PMOS each, built as two inverters of twice that gate
XLP1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XLN1 load1 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.935 ps=1.935
XLP2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435
XLN2 load2 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.2175 as=0.2175 pd=1.935 ps=1.935
CL1 load1 0 4f
CL2 load2 0 4f

* wire to the next stages, an estimate of the undrawn level above
Cwire out 0 30f

* 8 ps steps
* The run holds 16 cycles down to about 550 MHz, so that it also serves the extracted DCO, which
* can run at under half the schematic's frequency. 8 ps is at least 50 steps a cycle up to 2.5 GHz.
.tran 8p 32n 0 8p
.save v(out)

* average 10 cycles after 5 to settle
.meas tran t_first when v(out)='vdd/2' rise=6
.meas tran t_last when v(out)='vdd/2' rise=16
.meas tran f_high_mhz param='10/(t_last-t_first)/1e6'

.end
