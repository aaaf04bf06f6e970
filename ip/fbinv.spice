* Feedback complement inverter

.subckt fbinv vdd vss in out
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for equal edges (ron_pfet/ron_nfet 4.4 at 0.15), 2 um input on the divider
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives one detector input, about 3 fF

* wire load estimate
Cw out vss 2f

.ends fbinv
