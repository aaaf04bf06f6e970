* Control-line driver

.subckt bitdrv vdd vss in out
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 m=4 ad=1.269 as=1.269 pd=9.113 ps=9.113 $ 28 um, 150 ohm at ss (ron_pfet): a 32-unit kick line ripples with its channel charge, and above about 250 ohm its bit falls below the 31 units beneath it; rise into coarse5 is then 40 ps
XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.435 as=0.435 pd=3.435 ps=3.435 $ 4 um: 75-105 ps fall into coarse5, the heaviest line (96 switch gates and 20 fF of wire)
.ends bitdrv
