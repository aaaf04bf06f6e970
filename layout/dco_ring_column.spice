* DCO ring with one row of coarse units

* Every size and junction figure is copied from ip/dco.spice, whose comments give the reasons, and
* layout/dco.py draws from that file. Keep the three in step.
.subckt dco_ring_column vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3

* enable and header
XENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XHDR vring en_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=20 ad=0.7854 as=0.7854 pd=5.731 ps=5.731
XDIS ring2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVDIS vring en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
XRP1 ring2 ring1 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013
XRN1 ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337
XRP2 ring3 ring2 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013
XRN2 ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337
XRP3 ring1 ring3 vring vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 m=8 ad=0.3914 as=0.3914 pd=3.013 ps=3.013
XRN3 ring1 ring3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 m=4 ad=0.4351 as=0.4351 pd=3.337 ps=3.337

* bit 3 of the coarse bank on each ring node, one row of eight units
XC1_3 ring1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8
XS1_3 bank1_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XT1_3 bank1_3 coarse3 ring1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3 ring2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8
XS2_3 bank2_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XT2_3 bank2_3 coarse3 ring2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3 ring3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8
XS3_3 bank3_3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XT3_3 bank3_3 coarse3 ring3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dco_ring_column
