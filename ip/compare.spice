* Divider compare

.subckt compare vdd vss clk fb_a fb_b clear mismatch

* DCO clock load
* Nothing here is clocked. These two gates load the DCO exactly as the old sampling clock buffer
* did, because the DCO bench and the model's block runs take that load as one of the DCO's four.
xpclk vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3 fF on the DCO net, as the divider's clock input
xnclk vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 fF on the DCO net

* XNOR of the divider outputs
xpab ab fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 4 fF within 50 ps at ss; each output sees about 4 fF from this block
xnab ab fb_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pab
xpbb bb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as pab
xnbb bb fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pab
xpxa xu fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series, about 5 fF within 150 ps at ss
xpxbb xu bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as pxa
xpxab equal ab xu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pxa
xpxb equal fb_b xu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pxa
xnxa equal fb_a xv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series pull about 5 fF down within 50 ps at ss
xnxbb xv bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nxa
xnxab equal ab xw vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as nxa
xnxb xw fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nxa

* skew filter
* A difference sets the flag only once it has lasted as long as this delay line, about 180 ps at
* ff and 340 ps at ss. Skew between the outputs is a few picoseconds and an upset lasts a whole
* DCO period, so both lie far from it.
xpd1 d1 equal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 60 ps a stage at tt with its wire
xnd1 d1 equal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 60 ps a stage at tt with its wire
xpd2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pd1
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nd1
xpd3 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pd1
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nd1
xpd4 equal_d d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pd1
xnd4 equal_d d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nd1
* set = not (equal or equal_d)
xpse su equal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ nor, two in series raise set within about 80 ps at ss
xpsd set equal_d su vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pse
xnse set equal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnsd set equal_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* clear edge detector
* reset_n falls for about 400 ps at tt after every toggle of clear. clear moves only at REF rate,
* so nothing here moves at the DCO rate.
xpc1 c1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 60 ps a stage at tt with its wire
xnc1 c1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 60 ps a stage at tt with its wire
xpc2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pc1
xnc2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nc1
xpc3 c3 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pc1
xnc3 c3 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nc1
xpc4 c4 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pc1
xnc4 c4 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nc1
xpc5 c5 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as pc1
xnc5 c5 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as nc1
* reset_n = clear xnor c4, with c1 and c5 as the complements
xpra ru clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series, about 4 fF within 100 ps at ss
xprb ru c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as pra
xprc reset_n c1 ru vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pra
xprd reset_n c4 ru vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pra
xnra reset_n clear rv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series pull about 4 fF down within 50 ps at ss
xnrb rv c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nra
xnrc reset_n c1 rw vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as nra
xnrd rw c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nra

* flag
* flag_n = not (reset_n and (set or flag)), a static latch in which the clear pulse wins over a
* difference that arrives during it
xpfr flag_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ about 4 fF within 100 ps at ss
xpfs fu set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series, as pfr
xpff flag_n flag fu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pfs
xnfr flag_n reset_n fv vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ two in series, within 60 ps at ss
xnfs fv set vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ as nfr
xnff fv flag vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ as nfr
xpfb flag flag_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, feedback only
xnfb flag flag_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output, high for a held difference
xpout mismatch flag_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one logic input and about 10 fF of wire in about 100 ps at ss
xnout mismatch flag_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pout

* wire loads
cwab ab vss 2f $ wire estimate
cwbb bb vss 2f $ wire estimate
cwequal equal vss 2f $ wire estimate
cwd1 d1 vss 2f $ wire estimate
cwd2 d2 vss 2f $ wire estimate
cwd3 d3 vss 2f $ wire estimate
cwequal_d equal_d vss 2f $ wire estimate
cwset set vss 2f $ wire estimate
cwc1 c1 vss 2f $ wire estimate
cwc2 c2 vss 2f $ wire estimate
cwc3 c3 vss 2f $ wire estimate
cwc4 c4 vss 2f $ wire estimate
cwc5 c5 vss 2f $ wire estimate
cwreset_n reset_n vss 2f $ wire estimate
cwflag_n flag_n vss 2f $ wire estimate
cwflag flag vss 2f $ wire estimate
cwmismatch mismatch vss 10f $ wire estimate, to the logic
.ends compare
