* TSPC divide-by-2

.subckt div2 vdd vss clk out outb

* p-latch, transparent while clk is low
XM1 x1 q_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data pull-up, series with XM2, sized 2x XM3 for the stack
XM2 n1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 $ clock switch, shares x1 with XM1
XM3 n1 q_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ data pull-down, FO1 delay near 20 ps (delay.csv)

* precharged stage, evaluates while clk is high
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 1 GHz cycle
XM5 n2 n1 y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=0.3 $ evaluate, 2x stacked so n2 falls within one FO1 delay
XM6 y clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=0.3 ps=2.58 $ evaluate foot, shares y

* output latch; q_b is the complement of the stored bit and feeds the p-latch back
XM7 q_b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise two stages after clk, drives the feedback and the output inverter (about 6 fF)
XM8 q_b clk z vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=0.3 $ fall one stage after clk, stacked pair 1.5 um each
XM9 z n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=0.3 ps=3.58 $ as XM8

* output inverters
XM10 out q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives outbuf's first stage (about 8 fF) with 40 ps edges
XM11 out q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Wp/Wn = 2, balanced edges (delay.csv)
XM12 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for a differential load, light
XM13 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM12

* wire load estimates
CW1 n1 vss 2f
CW2 n2 vss 2f
CW3 q_b vss 2f
CW4 out vss 10f
CW5 outb vss 5f
.ends div2
