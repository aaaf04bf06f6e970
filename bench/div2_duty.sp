* divide-by-2 and output buffer duty at 500 MHz
* The script writes div2_duty_cells.inc in the run folder with the corner's header and netlist.
.include div2_duty_cells.inc
.options method=trap

Vdd vdd 0 {vdd}

* DCO-like clock at 1 GHz, 100 ps edges through 100 ohm into a copy of the DCO's output stage
Vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
Rclk clk_source clk_in 100
XBP dco clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN dco clk_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdco dco 0 30f

* the DCO's other loads: both dividers' clock buffers and the compare input
XLP1 load1 dco vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=3 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLN1 load1 dco 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* blocks under test
Xdiv2 vdd 0 dco half halfb div2
Xoutbuf vdd 0 half root outbuf

* spine root, 200 fF of wire and a kit clock buffer's input of about 20 fF
Croot root 0 200f
XRP root_load root vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XRN root_load root 0 0 sky130_fd_pr__nfet_01v8 w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18

.control
set wr_singlescale
set wr_vecnames
save root half
tran 2p 60n 0 2p
wrdata div2_duty.txt v(root) v(half)
.endc
.end
