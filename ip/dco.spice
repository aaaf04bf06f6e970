* Ring DCO

.subckt dco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine_therm0 fine_therm1 fine_therm2 fine_therm3 fine_therm4 fine_therm5 fine_therm6 fine_therm7
+ fine_therm8 fine_therm9 fine_therm10 fine_therm11 fine_therm12 fine_therm13 fine_therm14
+ fine_bin0 fine_bin1 fine_bin2 fine_bin3
+ kick_slow0 kick_slow1 kick_slow2 kick_slow3 kick_slow4 kick_slow5 kick_slow6 kick_slow7
+ kick_fast0 kick_fast1 kick_fast2 kick_fast3 kick_fast4 kick_fast5 kick_fast6 kick_fast7 out

* enable and header
XENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates only
XENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two gates only
XHDR vring en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=20 ad=0.7854 as=0.7854 pd=5.731 ps=5.731 $ 100 um: at 60 um f_high at ss was 1154 MHz with the drawn row's bank wiring, a 4.5 % loss in the header
XDIS ring2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds ring2 and out low while disabled, so the buffer draws no crowbar current and start-up begins from one state
XVDIS vring en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drains the ring supply while disabled, so every ring node and coarse bottom plate start at 0 V; a unit left charged across its MIM bleeds off through its open switch for microseconds and pulls the frequency

* ring
XRP1 ring2 ring1 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013 $ 19.2 um at L = 0.15, twice the NMOS, as ron_pfet is 4.4 x ron_nfet (delay.csv)
XRN1 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337 $ 9.6 um at L = 0.15, because at L = 0.3 the ring with its estimated wiring reached only 1.16 GHz at ss even 25 % wider; 4 % over 9.2 um lifts f_high at ss over 1.2 GHz with 2.6 um units
XRP2 ring3 ring2 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013 $ as stage 1
XRN2 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337 $ as stage 1
XRP3 ring1 ring3 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013 $ as stage 1
XRN3 ring1 ring3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337 $ as stage 1

* coarse bank on ring1
* Each bank node has a minimum PMOS to its ring node, gated by the same coarse line. An off unit's
* bottom plate then follows the ring with no charge on its MIM, as it does after enable, instead of
* floating behind an open switch and drifting for microseconds after a code change. The PMOS conducts
* while the ring node is high, and an on unit's plate is held at vss with its PMOS off.
* The units of a bit sit in rows of up to 8 on one met3 bottom plate per row, on a pitch of the unit
* plus the 0.84 um MIM spacing, and the plate reaches 0.14 um past the outer units. An off unit's plate
* sits behind a MIM about 20 times larger, so nearly all of it loads the ring node. The kit's MIM model
* has no bottom plate, and the plates, wiring and junctions come from the drawn layout's extraction
* (layout/dco.py). Rows keep the plate per unit within a few percent from bit to bit. With
* one square plate per bit, the larger bits had less plate per unit and the fine range fell to 1.7
* coarse steps at the 31 to 32 carry at ss.
XC1_0 ring1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ unit of 15.5 fF at tt: 63 units per stage reach 500 MHz at ff with 5 % to spare, and the fine range still spans 2.2 band steps at ss
XS1_0 bank1_0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one switch per unit keeps the steps equal, ron x unit is 30 ps at ss (ron_nfet, 0.15)
XT1_0 bank1_0 coarse0 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: 10 kohm at ss (ron_pfet, 0.15) brings 32 units to the ring level in about 4 ns; off while its unit is on
XC1_1 ring1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 $ 2 units
XS1_1 bank1_1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2 unit switches
XT1_1 bank1_1 coarse1 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0; one device per bank node, not per unit, keeps its 0.5 fF of junction off the ring
XC1_2 ring1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 $ 4 units
XS1_2 bank1_2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 4 unit switches
XT1_2 bank1_2 coarse2 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0; one device per bank node, not per unit, keeps its 0.5 fF of junction off the ring
XC1_3 ring1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 $ 8 units
XS1_3 bank1_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 8 unit switches
XT1_3 bank1_3 coarse3 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0; one device per bank node, not per unit, keeps its 0.5 fF of junction off the ring
XC1_4 ring1 bank1_4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=16 $ 16 units
XS1_4 bank1_4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 16 unit switches
XT1_4 bank1_4 coarse4 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0; one device per bank node, not per unit, keeps its 0.5 fF of junction off the ring
XC1_5 ring1 bank1_5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=32 $ 32 units
XS1_5 bank1_5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 32 unit switches
XT1_5 bank1_5 coarse5 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0; one device per bank node, not per unit, keeps its 0.5 fF of junction off the ring

* coarse bank on ring2
XC2_0 ring2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 1 unit
XS2_0 bank2_0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 unit switch
XT2_0 bank2_0 coarse0 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC2_1 ring2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 $ 2 units
XS2_1 bank2_1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2 unit switches
XT2_1 bank2_1 coarse1 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC2_2 ring2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 $ 4 units
XS2_2 bank2_2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 4 unit switches
XT2_2 bank2_2 coarse2 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC2_3 ring2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 $ 8 units
XS2_3 bank2_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 8 unit switches
XT2_3 bank2_3 coarse3 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC2_4 ring2 bank2_4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=16 $ 16 units
XS2_4 bank2_4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 16 unit switches
XT2_4 bank2_4 coarse4 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC2_5 ring2 bank2_5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=32 $ 32 units
XS2_5 bank2_5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 32 unit switches
XT2_5 bank2_5 coarse5 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1

* coarse bank on ring3
XC3_0 ring3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 1 unit
XS3_0 bank3_0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1 unit switch
XT3_0 bank3_0 coarse0 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC3_1 ring3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 $ 2 units
XS3_1 bank3_1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 2 unit switches
XT3_1 bank3_1 coarse1 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC3_2 ring3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 $ 4 units
XS3_2 bank3_2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 4 unit switches
XT3_2 bank3_2 coarse2 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC3_3 ring3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 $ 8 units
XS3_3 bank3_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 8 unit switches
XT3_3 bank3_3 coarse3 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC3_4 ring3 bank3_4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=16 $ 16 units
XS3_4 bank3_4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 16 unit switches
XT3_4 bank3_4 coarse4 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1
XC3_5 ring3 bank3_5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=32 $ 32 units
XS3_5 bank3_5 coarse5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 32 unit switches
XT3_5 bank3_5 coarse5 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as on ring1

* fine bank on ring1
* A unit is a PMOS gate on the ring node with source and drain on its control line. A high line lets
* the channel form while the node is low, a low line keeps it depleted. The fine and kick banks sit on
* one stage only, which keeps them to a third of the devices.
XFT0 fine_therm0 ring1 fine_therm0 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB, the 0.62/0.25 unit gives 10.2 ps per REF cycle at 1 GHz at ss and keeps the fine range above 2 coarse steps at every carry
XFT1 fine_therm1 ring1 fine_therm1 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT2 fine_therm2 ring1 fine_therm2 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT3 fine_therm3 ring1 fine_therm3 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT4 fine_therm4 ring1 fine_therm4 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT5 fine_therm5 ring1 fine_therm5 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT6 fine_therm6 ring1 fine_therm6 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT7 fine_therm7 ring1 fine_therm7 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT8 fine_therm8 ring1 fine_therm8 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT9 fine_therm9 ring1 fine_therm9 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT10 fine_therm10 ring1 fine_therm10 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT11 fine_therm11 ring1 fine_therm11 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT12 fine_therm12 ring1 fine_therm12 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT13 fine_therm13 ring1 fine_therm13 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFT14 fine_therm14 ring1 fine_therm14 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=16 ad=0.09552 as=0.09552 pd=0.9669 ps=0.9669 $ 16 LSB
XFB0 fine_bin0 ring1 fine_bin0 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ 1 LSB
XFB1 fine_bin1 ring1 fine_bin1 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=2 ad=0.1348 as=0.1348 pd=1.365 ps=1.365 $ 2 LSB
XFB2 fine_bin2 ring1 fine_bin2 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=4 ad=0.1123 as=0.1123 pd=1.137 ps=1.137 $ 4 LSB
XFB3 fine_bin3 ring1 fine_bin3 vdd sky130_fd_pr__pfet_01v8 w=0.62 l=0.25 m=8 ad=0.1011 as=0.1011 pd=1.024 ps=1.024 $ 8 LSB

* kick bank on ring1
* A kick code is a quarter unit, and bit 2 is one unit. Even a minimum PMOS gate is over 7 ps per REF
* cycle at 1 GHz at ss, so a unit is the difference of a PMOS gate and a minimum NMOS gate on the same
* line. The NMOS channel forms while the line is low and the node high, so raising the line adds the
* PMOS load and removes the NMOS load. Each line carries both devices' channel charge through its
* driver (150 ohm at ss), which takes several quarter units off the 128-code bits, so a quarter of
* their PMOS are drawn 5 nm longer and another quarter 10 nm longer to keep code 128 above 127.
* The table's entries use bits 0 to 3, so the two halves draw those alike. When the slow half's bit 2
* was 5 nm longer, like its larger bits, its small codes were 4 to 6 % heavier than the fast half's
* and no table held K at every N.
* Bits 0 and 1 are each the difference of two NMOS gates, a short one on the line and a long one on a
* copy of the line from a minimum inverter, so raising the line swaps the short load for the long one.
* A pair of PMOS, or a PMOS less an NMOS, moved by 20 to 30 % against bit 2 across the three corners.
XKSN0 kick_slow0 ring1 kick_slow0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drawn at 0.17, where a short step tracks bit 2 across corners better than one from 0.15
XKSM0 kick_slow0_b ring1 kick_slow0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 25 nm longer than the device on the line leaves 0.95 to 1.11 quarter units at the three corners
XKSIP0 kick_slow0_b kick_slow0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKSIN0 kick_slow0_b kick_slow0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKSN1 kick_slow1 ring1 kick_slow1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NMOS on the line
XKSM1 kick_slow1_b ring1 kick_slow1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.205 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 55 nm longer leaves 2.12 to 2.23 quarter units at the three corners
XKSIP1 kick_slow1_b kick_slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKSIN1 kick_slow1_b kick_slow1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKSP2 kick_slow2 ring1 kick_slow2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit of 4 codes: 0.42/0.195 less the NMOS below leaves about 3.6 ps per REF cycle at 1 GHz at ss
XKSN2 kick_slow2 ring1 kick_slow2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NMOS, the smallest load that forms while the line is low
XKSP3 kick_slow3 ring1 kick_slow3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=2 ad=0.09135 as=0.09135 pd=1.065 ps=1.065 $ 8 codes
XKSN3 kick_slow3 ring1 kick_slow3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.09135 as=0.09135 pd=1.065 ps=1.065 $ as the PMOS above
XKSP4 kick_slow4 ring1 kick_slow4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=4 ad=0.07612 as=0.07612 pd=0.8875 ps=0.8875 $ 16 codes
XKSN4 kick_slow4 ring1 kick_slow4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.07612 as=0.07612 pd=0.8875 ps=0.8875 $ as the PMOS above
XKSP5 kick_slow5 ring1 kick_slow5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 ad=0.06851 as=0.06851 pd=0.7987 ps=0.7987 $ 32 codes
XKSN5 kick_slow5 ring1 kick_slow5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.06851 as=0.06851 pd=0.7987 ps=0.7987 $ as the PMOS above
XKSP6 kick_slow6 ring1 kick_slow6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 64 codes
XKSN6 kick_slow6 ring1 kick_slow6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ as the PMOS above
XKSP7A kick_slow7 ring1 kick_slow7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 128 codes, in groups of 16, 8 and 8
XKSP7B kick_slow7 ring1 kick_slow7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.205 m=8 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 5 nm longer to make up the charge lost in the line's driver
XKSP7C kick_slow7 ring1 kick_slow7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.21 m=8 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 10 nm longer for the same reason
XKSN7 kick_slow7 ring1 kick_slow7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.0628 as=0.0628 pd=0.7322 ps=0.7322 $ pairs with every group above
XKFN0 kick_fast0 ring1 kick_fast0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drawn at 0.17, where a short step tracks bit 2 across corners better than one from 0.15
XKFM0 kick_fast0_b ring1 kick_fast0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.195 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the slow half
XKFIP0 kick_fast0_b kick_fast0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKFIN0 kick_fast0_b kick_fast0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKFN1 kick_fast1 ring1 kick_fast1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum NMOS on the line
XKFM1 kick_fast1_b ring1 kick_fast1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.205 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the slow half
XKFIP1 kick_fast1_b kick_fast1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKFIN1 kick_fast1_b kick_fast1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives one small gate
XKFP2 kick_fast2 ring1 kick_fast2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 codes, on at hold; as the slow half
XKFN2 kick_fast2 ring1 kick_fast2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the PMOS above
XKFP3 kick_fast3 ring1 kick_fast3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=2 ad=0.09135 as=0.09135 pd=1.065 ps=1.065 $ 8 codes, on at hold; as the slow half
XKFN3 kick_fast3 ring1 kick_fast3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.09135 as=0.09135 pd=1.065 ps=1.065 $ as the PMOS above
XKFP4 kick_fast4 ring1 kick_fast4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=4 ad=0.07612 as=0.07612 pd=0.8875 ps=0.8875 $ 16 codes, on at hold; 5 nm shorter than the slow half, which brings the two full scales within 3 % of each other
XKFN4 kick_fast4 ring1 kick_fast4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.07612 as=0.07612 pd=0.8875 ps=0.8875 $ as the PMOS above
XKFP5 kick_fast5 ring1 kick_fast5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=8 ad=0.06851 as=0.06851 pd=0.7987 ps=0.7987 $ 32 codes, on at hold
XKFN5 kick_fast5 ring1 kick_fast5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.06851 as=0.06851 pd=0.7987 ps=0.7987 $ as the PMOS above
XKFP6 kick_fast6 ring1 kick_fast6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 64 codes, on at hold
XKFN6 kick_fast6 ring1 kick_fast6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ as the PMOS above
XKFP7A kick_fast7 ring1 kick_fast7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.195 m=16 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 128 codes, on at hold, in groups of 16, 8 and 8
XKFP7B kick_fast7 ring1 kick_fast7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 m=8 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 5 nm longer to make up the charge lost in the line's driver
XKFP7C kick_fast7 ring1 kick_fast7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.205 m=8 ad=0.06471 as=0.06471 pd=0.7544 ps=0.7544 $ 10 nm longer for the same reason
XKFN7 kick_fast7 ring1 kick_fast7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.0628 as=0.0628 pd=0.7322 ps=0.7322 $ pairs with every group above

* output buffer
XB1P buf ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small load on the ring node
XB1N buf ring2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small load on the ring node
XB2P out buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 60-110 ps edges (10-90 %) into 30 fF of wire and four clock inputs; four 2 um fingers fit the drawn N and P row
XB2N out buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435 $ 60-110 ps edges (10-90 %) into 30 fF of wire and four clock inputs

.ends dco
