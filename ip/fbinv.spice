* Feedback complement inverter

.subckt fbinv vdd vss in out
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, 3 um input on the divider
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a fast inb fall narrows the detector's spread over temperature

* wire load estimate
Cw out vss 2f

.ends fbinv
