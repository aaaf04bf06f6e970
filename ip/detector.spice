* Bang-bang phase detector

.subckt detector vdd vss clk in inb early late

* StrongARM latch
* The pair is driven straight from the true and complement split, whose own delay (about 40 ps at
* tt) stands in for the latch's sampling delay, so the decision switches near the divider output's
* 50 % crossing at clk's 50 % crossing.
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 134 ohm (ron_nfet 0.15), the tail is fully on within the clk edge
XI1 drain_in in tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair current against node load sets the integration window
XI2 drain_inb inb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XI1
XS drain_in vdd drain_inb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the low side discharging once the inputs swap after a decision, L = 0.2 keeps it weak during the sample
XN1 out_in out_inb drain_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.3 for matching, because at 0.6 x 0.15 each latch NMOS moved the switching point 0.66 ps per sigma; still light on the outputs
XN2 out_inb out_in drain_inb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to XN1
XP1 out_in out_inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the high side only
XP2 out_inb out_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XP1
XR1 out_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, 10 ns to recover, minimum
XR2 out_inb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
XR3 drain_in clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge clears the last decision, minimum
XR4 drain_inb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum

* NAND set-reset latch
XA1 early out_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the latch output
XA2 early late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XA3 early late stack_early vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ minimum, the 1 ns budget allows it
XA4 stack_early out_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ at the bottom, so out_in sees the same load whatever the last decision
XB1 late out_inb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XA1
XB2 late early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XA2
XB3 late early stack_late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ mirror of XA3
XB4 stack_late out_inb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ mirror of XA4

* wire load estimates
Cw1 tail vss 1f
Cw2 drain_in vss 1f
Cw3 drain_inb vss 1f
Cw4 out_in vss 1f
Cw5 out_inb vss 1f
Cw6 early vss 3f
Cw7 late vss 3f

.ends detector
