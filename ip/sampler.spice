* Detector pair sampler

.subckt sampler vdd vss early_a late_a early_b late_b slow fast disagree

* slow when both detectors see early
XS1 slow_n early_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, read 10 ns later
XS2 slow_n early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XS3 slow_n early_a slow_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ minimum
XS4 slow_stack early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ minimum
XS5 slow slow_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input and its wire, about 8 fF
XS6 slow slow_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* fast when both detectors see late
XF1 fast_n late_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XS1
XF2 fast_n late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XS2
XF3 fast_n late_a fast_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ mirror of XS3
XF4 fast_stack late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ mirror of XS4
XF5 fast fast_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XS5
XF6 fast fast_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of XS6

* disagree when the detectors differ
XD1 disagree_p early_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
XD2 disagree_p late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
XD3 disagree_n late_a disagree_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
XD4 disagree_n early_b disagree_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice minimum
XD5 disagree_n early_a disagree_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ minimum
XD6 disagree_stack1 late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ minimum
XD7 disagree_n late_a disagree_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0525 pd=1.42 ps=0.67 $ minimum
XD8 disagree_stack2 early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0525 as=0.1218 pd=0.67 ps=1.42 $ minimum
XD9 disagree disagree_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirror of XS5
XD10 disagree disagree_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* wire load estimates
Cw1 slow_n vss 1f
Cw2 fast_n vss 1f
Cw3 disagree_n vss 1f
Cw4 disagree_p vss 1f
Cw5 slow vss 5f
Cw6 fast vss 5f
Cw7 disagree vss 5f

.ends sampler
