* Divider compare

.subckt compare vdd vss clk fb_a fb_b clear mismatch

* clock buffer
xpckb ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3 fF on the DCO net, as the divider's clock input
xnckb ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 fF on the DCO net
* Two more stages delay the sample by about 120 ps at ss (see the sample flop).
xpckc ckc ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay, about 3 fF in FO2
xnckc ckc ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay
xpckd ckd ckc vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ delay, drives the 1.9 um clock driver and wire in FO2
xnckd ckd ckc vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ delay
xpck ck ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ twelve minimum clock gates and wire, about 9 fF
xnck ck ckd vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pck

* XNOR of the divider outputs
* Only REF-rate edges reach it. Skew between the outputs leaves a glitch here that has died out
* long before the next sampling edge.
xpab ab fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 4 fF within 50 ps at ss; each output sees about 4 fF from this block
xnab ab fb_a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pab
xpbb bb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as pab
xnbb bb fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pab
xpxa xu fb_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ two in series, about 5 fF within 150 ps at ss
xpxbb xu bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as pxa
xpxab equal ab xu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pxa
xpxb equal fb_b xu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as pxa
xnxa equal fb_a xv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ two in series pull about 5 fF down within 50 ps at ss, part of the sample's setup time
xnxbb xv bb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nxa
xnxab equal ab xw vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ as nxa
xnxb xw fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ as nxa

* sample flop
* It samples on the rising DCO edge, the edge that launches both divider outputs, about 230 ps
* after it at ss. At 1 GHz an output rises 350 ps after that edge at ss and falls only 100 ps before
* the next one, so the sample sits late enough to see a difference that starts at such a fall and
* early enough to miss one that starts at the next rise. Equal inputs leave every node but the clock
* gates still.
xpsd sx equal vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ two in series raise sa within about 60 ps at ss, the rest of the setup time
xpsck sa ck sx vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ clock, as psd
xnsd sa equal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpspre sb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum clock
xnsa sb sa sy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnsck sy ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum clock
xpsq differ sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 3 fF
xnsqck differ ck sz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum clock
xnsq sz sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum

* clear edge detector
* Two flops retime clear, and change is high for exactly one DCO cycle after clear toggles. clear
* comes from the REF-domain logic, so the first flop can go metastable. A late resolution only
* moves the pulse by one cycle.
xprd rx clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xprck ra ck rx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum clock
xnrd ra clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xprpre rb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum clock
xnra rb ra ry vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnrck ry ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum clock
xprq seen rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 3 fF
xnrqck seen ck rz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum clock
xnrq rz rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xptd tx seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xptck ta ck tx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum clock
xntd ta seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xptpre tb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum clock
xnta tb ta ty vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xntck ty ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum clock
xptq last tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 3 fF
xntqck last ck tz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum clock
xntq tz tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xpseenb seenb seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnseenb seenb seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xplastb lastb last vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnlastb lastb last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* flag
* flag = not (hold or change), with change = (seen xnor last) and hold = not (differ or flag). A
* sampled difference sets it, and the change pulse clears it and wins over a new difference.
xpfh fu hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ three in series, about 4 fF within half a period at ss
xpfs fv seen fu vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93 $ as pfh
xpfl fv last fu vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93 $ as pfh
xpfsb flag seenb fv vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ as pfh
xpflb flag lastb fv vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ as pfh
xnfh flag hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnfs flag seen fw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnfl fw last vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xnfsb flag seenb fx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnflb fx lastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xphd hu differ vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ nor, two in series
xphf hold flag hu vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ nor
xnhd hold differ vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnhf hold flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output, high for a held or newly sampled difference
xpout mismatch hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one logic input and about 10 fF of wire in about 100 ps at ss
xnout mismatch hold vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as pout

* wire loads
cwckb ckb vss 2f $ wire estimate
cwckc ckc vss 2f $ wire estimate
cwckd ckd vss 2f $ wire estimate
cwck ck vss 2f $ wire estimate
cwab ab vss 2f $ wire estimate
cwbb bb vss 2f $ wire estimate
cwequal equal vss 2f $ wire estimate
cwsa sa vss 2f $ wire estimate
cwsb sb vss 2f $ wire estimate
cwdiffer differ vss 2f $ wire estimate
cwra ra vss 2f $ wire estimate
cwrb rb vss 2f $ wire estimate
cwseen seen vss 2f $ wire estimate
cwta ta vss 2f $ wire estimate
cwtb tb vss 2f $ wire estimate
cwlast last vss 2f $ wire estimate
cwseenb seenb vss 2f $ wire estimate
cwlastb lastb vss 2f $ wire estimate
cwflag flag vss 2f $ wire estimate
cwhold hold vss 2f $ wire estimate
cwmismatch mismatch vss 10f $ wire estimate, to the logic
.ends compare
