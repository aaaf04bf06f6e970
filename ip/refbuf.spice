* Reference clock buffer

.subckt refbuf vdd vss in out
XP1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 6 into the second stage
XN1 middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF on the pin, negligible behind 50 ohm
XP2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 50 fF load, its edge rate is part of the detectors' sampling delay
XN2 out middle vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half the PMOS, the falling edge only precharges

* wire load estimates
Cw1 middle vss 1f
Cw2 out vss 20f

.ends refbuf
