* Feedback true and complement split

.subckt fbsplit vdd vss in out outb

* complement
XP outb in vdd vdd sky130_fd_pr__pfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 $ keeps the threshold near mid-rail against XN, so the divider's edge rate moves outb little; 2.05 centres the switching point over the corners
XN outb in vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.3 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ the falling outb sets the decision, so XN's threshold spread is most of the split's; 0.95 x 0.15 gave 1.0 ps per sigma, four times the area 0.36 ps at the same W/L and timing; about 7.4 fF on the divider with XP

* true path
* The gates are always on. Their resistance into the detector's pair and the wire sets out's
* delay to that of outb, about 41 ps at tt. The detector decides mostly on outb's fall, so where
* the gates are weak at mid-rail (ss at -55 C, out about 30 ps late) the switching point moves
* by only a few picoseconds.
XTN out vdd in vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ about 1.3 kohm fully on (ron_nfet 804 ohm um), far more at mid-rail; 0.6 um puts out's 50 % crossing within 4 ps of outb's at tt, ss and ff
XTP out vss in vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ carries the upper half of the rise, where XTN fades

* wire load estimates
Cw1 out vss 2f
Cw2 outb vss 2f

.ends fbsplit
