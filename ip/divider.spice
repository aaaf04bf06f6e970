* Feedback divider

.subckt divider vdd vss clk ref arm n0 n1 n2 n3 n4 out

* clock buffer
* ck stops high while arm is low, so the capture flop sits still between restarts.
xpclkb clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the falling DCO edge starts ckn's low half, in which every precharge recovers; at 0.84 um that half lost about 85 ps, termb did not recover and every modulus counted one period long at the top of ss -55 C 1.71 V. About 3.7 fF on the DCO net with nclkb (cin_ff_per_um at 0.15), inside the 3 um of gate that the DCO bench puts on each clock input
xnclkb clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the larger device, because the rising DCO edge goes through it; at 0.84 um its threshold spread alone moved the output edge 1.95 ps per sigma
xpckn ckn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 19 fF of counter clock gates, the capture clock driver and wire at FO3 (fo4 at 0.15); 3.78 um matches better, but its earlier ckn edge left the restart too little time at the top of ff and every restart phase failed
xnckn ckn clkb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ falling ckn raises ck, so 2.52 um gives the restart back the time from its capture to the loading counter edge that the faster rising path took; at 1.26 um REF 11 ps after ck half loaded the count at tt
xpck ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of capture clock; the amplifier needs a sharp edge to start on, and the extra stage puts REF near mid period
xpcka ck arm vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ capture clock gate, as pck
xnck ck ckn cku vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ two in series end the restart pulse through the precharge
xncka cku arm vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ capture clock gate, as nck

* The count runs up on rising ckn and is kept as b0, q1, b2, b3, b4 (all inverted but q1). Only
* bit 0 and the window flop run at the DCO rate; bits 1 to 4 ripple. The terminal is the first odd
* count whose bits 1 to 4 cover n[4:1]. The window after it, or a restart, sets q1 and clears bits
* 2 to 4, and b0 takes n0 at the window's closing edge. That leaves the count at 2 for odd and 3
* for even moduli, which makes the period n.

* bit 0
xp0d s0x b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ first stage, rises within a quarter period at 2.3 GHz
xp0ck s0a ckn s0x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ first stage clock, as p0d
xn0d s0a b0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xn0hold s0a force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds s0a low in a restart so the load edge cannot toggle b0; beats the 1.26 um pair about 4 to 1 (ron at 0.15)
xp0pre s0b ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xn0a s0b s0a s0y vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ evaluate, s0b down in about 30 ps
xn0set s0b force s0v vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ keeps b0 high through the load edge for odd moduli
xn0par s0v n0 s0y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ keeps b0 high through the load edge for odd moduli
xn0ck s0y ckn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ evaluate foot, as n0a
xp0q b0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ b0 carries about 10 fF, within a quarter period at 2.3 GHz
xn0qck b0 ckn s0z vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ output stage, as p0q
xn0q s0z s0b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ output stage, as p0q

* bit 1
xp1d s1x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage, minimum
xp1ck s1a b0 s1x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn1d s1a q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, minimum
xp1pre s1b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xn1a s1b s1a s1y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate, on the path that ends the output pulse
xn1ck s1y b0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xn1set s1b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets q1; beats the 0.64 um precharge about 4 to 1 while b0 is low
xp1q q1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carry into about 8 fF in about 50 ps at ss (ron_pfet at 0.15)
xn1qck q1 b0 s1z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output stage
xn1q s1z s1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output stage
xp1i b1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ b1 clocks bit 2 and feeds both decodes, about 8 fF
xn1i b1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ b1 clocks bit 2 and feeds both decodes

* bit 2
xp2d s2x b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage, minimum
xp2ck s2a b1 s2x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn2d s2a b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, minimum
xp2pre s2b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xn2a s2b s2a s2y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate, on the path that ends the output pulse
xn2ck s2y b1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xn2set s2b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears bit 2; beats the 0.64 um precharge about 4 to 1 while b1 is low
xp2q b2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carry into about 8 fF, as p1q
xn2qck b2 b1 s2z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output stage
xn2q s2z s2b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output stage

* bit 3
xp3d s3x b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage, minimum
xp3ck s3a b2 s3x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn3d s3a b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, minimum
xp3pre s3b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xn3a s3b s3a s3y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ evaluate
xn3ck s3y b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ evaluate foot
xn3set s3b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears bit 3
xp3q b3 s3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ carry into about 6 fF; b3 also ends the even pulse
xn3qck b3 b2 s3z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ output stage
xn3q s3z s3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ output stage

* bit 4
xp4d s4x b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage, minimum
xp4ck s4a b3 s4x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn4d s4a b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage, minimum
xp4pre s4b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xn4a s4b s4a s4y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ evaluate
xn4ck s4y b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ evaluate foot
xn4set s4b force vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears bit 4
xp4q b4 s4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ last carry, only the decode behind it
xn4qck b4 b3 s4z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ output stage
xn4q s4z s4b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ output stage

* terminal window flop
* The first stage is the cover decode. Bit 0 enters at the evaluate stack through s0a, which holds
* bit 0 as it was before the edge while ckn is high, so a carry rippling into a cover cannot fire it.
xpt1 tu1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ five in series with the clock raise term within half a period at ss
xpt1n tu1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1, static n input
xpt2 tu2 b2 tu1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xpt2n tu2 n2 tu1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xpt3 tu3 b3 tu2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xpt3n tu3 n3 tu2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xpt4 tu4 b4 tu3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xpt4n tu4 n4 tu3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as pt1
xptck term ckn tu4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ decode clock, as pt1
xnt1 term b1 td1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, term only has to fall within the window
xnt1n td1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xnt2 term b2 td2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnt2n td2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xnt3 term b3 td3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnt3n td3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xnt4 term b4 td4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xnt4n td4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xptpre termb ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharge; termb must be back high by the closing edge or f stays up and force misses bit 0's next toggle. 0.64 um did so up to about 1.33 GHz at ss -55 C, 1.26 um beyond 1.8 GHz
xnta termb term tv vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ with nt0 and ntck, pulls termb down in about 55 ps, before b0 rising drags s0a down
xnt0 tv s0a tw vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97 $ s0a sags once b0 rises, and 2.52 um on it miscounted N = 10, 12 and 13 at the top of ff; the faster stack around it keeps its spread small
xntck tw ckn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ evaluate foot, as nta; rising ckn starts the fall, 1.16 ps per sigma at 1.68 um
xptq f termb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ window, about 4 fF
xntqck f ckn tx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ output stage
xntq tx termb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ output stage
xpfb fb f vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ complement, about 5 fF
xnfb fb f vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ complement

* force, from the window or a restart
xpfw force fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 8 fF of force gates within a quarter period at 2.3 GHz
xpfr1 fu c1set vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=0.5481 as=1.0962 pd=4.07 ps=8.14 $ restart; with pfr2 raises force about 20 ps sooner at ff than two of 2.52 um
xpfr2 force c2 fu vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=1.0962 pd=15.7 ps=7.85 $ restart; c2 is still during a capture, so this one is wide and only pfr1 loads the amplifier
xnfw force fb fv vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ oai
xnfr1 fv c1set vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ oai
xnfr2 fv c2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ oai

* output latch
* termb sets out one gate after the window edge. The pulse ends at count 8 for even and at count
* 7 for odd moduli, about six periods later at either parity. Neither is decoded from bits 1 and 2
* together, because the carry from 3 to 4 passes through 0 and would end the pulse early.
xps7a s7u b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ three in series, count 7 within a quarter period at ss
xps7b s7v b1 s7u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 $ as ps7a
xps7c seven b2 s7v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ as ps7a
xns7a seven b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xns7b seven b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xns7c seven b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpodd oddb n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpsev oddb seven vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xnodd oddb n0 ox vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ nand
xnsev ox seven vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ nand
xphold hold out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch
xpholdf hw f vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series raise hold in one FO2
xpholdb hold b3 hw vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as pholdf
xpholdo hold oddb hw vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as pholdf
xnhold hold out hu vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ latch
xnholdf hu f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ f holds out until the force has cleared bit 3
xnholdb hu b3 hv vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ latch
xnholdo hv oddb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ latch
xpset out termb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ out: 10 fF wire, the split ahead of the detector and the compare input, about 22 fF in 50 to 60 ps; a fast edge keeps the split's threshold spread small in time
xpkeep out hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ holds out for the rest of the pulse
xnset out termb ou vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ out falls at the end of the pulse, which nothing times to the picosecond, so half of pset keeps termb light
xnkeep ou hold vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ out, as nset

* Restart: while armed is high, the first rising edge of ck that sees ref high raises force until ck
* falls half a period later, when the capture precharges and c2 follows. The counter edge in between
* loads the count that the window would leave, so the next output edge falls n - 1 periods after the
* capturing edge. In lock the window is already open at that edge and nothing moves.

* arm filter
* armed rises on the second rising edge of ck with arm high and falls as soon as arm falls. ck runs
* only while arm is high, so the filter is still while arm is low. A pulse on arm shorter than a DCO
* period gives ck at most one edge of the DCO plus the edge that arm's own fall makes, and on that
* edge arm has already cut off the second stage, so armed stays low.
* arm must fall while ref is low, as the logic does at REF's falling edge. If arm fell with ref and
* armed high, the edge of ck that its fall makes would capture, and pc1off would cut the restart
* pulse short.
xparmb armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; unclocked, so a falling arm clears the first sample at once
xnarmb armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpg1pre g1b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum on ck; the filter sets no timing of its own
xng1a g1b armb g1y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xng1ck g1y ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum on ck
xpg1q g1n g1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; about 3 fF, settles in under 100 ps at ss
xng1qck g1n ck g1z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum on ck
xng1q g1z g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xpg2d g2x g1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum
xpg2ck g2a ck g2x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum on ck
xng2d g2a g1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpg2pre g2b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum on ck
xpg2clr g2b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears armed while arm is low, when ck no longer precharges g2b
xng2a g2b g2a g2y vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ three in series pull about 3 fF down within a quarter period at 1 GHz at ss
xng2ck g2y ck g2v vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93 $ as ng2a
xng2arm g2v arm vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ as ng2a; no evaluation on the edge of ck that arm's fall makes
xpg2q armed g2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ armed drives the capture nand, about 4 fF
xng2qck armed ck g2z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum on ck
xng2q g2z g2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum

* restart capture
* A sense amplifier samples ref and armed when ck rises. c1set falls on a capture and raises force
* directly, and the nand latch holds the decision as c1n through ck low for c2.
* The input nand is clocked and holds c1a while ck is high. A REF that rises after the edge then
* waits for the next edge instead of turning the pair over part way through its evaluation. With a
* static nand such a turn left both sides half discharged, c1set fell late and slowly, and the
* restart pulse half loaded the count. A TSPC capture failed the same way.
* Only the ref side of the nand is clocked. ck stands high while arm is low, and a held c1a leaked
* to 0.75 V at ss 125 C, so a strike that lifted arm turned the tail on and the pair captured with
* armed low. pc1m keeps c1a high whenever armed is low.
* Arm low holds the amplifier in precharge and clears the latch. Without it, arm falling within
* half a period of a capture would stop ck with the restart pulse still high and hold the counter
* in its load state.
xpc1r c1a ref c1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked nand
xpc1m c1a armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unclocked, so c1a stays high while armed is low
xnc1r c1a ref c1s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ three in series, wide so that REF before the edge is taken in full
xnc1m c1s armed c1k vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 $ as nc1r
xnc1ck c1k ckb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ closes one gate after ck rises, as nc1r
xpc1ck c1p ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ c1a only has to rise within the low half of ck, as pc1r
xpckb ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ckb drives only nc1ck
xnckb ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpc1t c1t c1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture request, about 2 fF of input gate
xnc1t c1t c1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture request

* sense amplifier
xnsack c1w ck vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ tail, two in series; c1set falls about 80 ps after ck at tt
xnsarm c1x arm c1w vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ tail, as nsack
xnsat c1u c1t c1x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ input, capture side
xnsaa c1v c1a c1x vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ input, clear side
xnsas c1set c1clr c1u vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ cross-coupled pair
xnsac c1clr c1set c1v vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ cross-coupled pair
xpsas c1set c1clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xpsac c1clr c1set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled pair
xpsaps c1set ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge; c1set carries pfr1, and its rise ends the restart pulse
xpsapc c1clr ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xpsapu c1u ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, clears the last decision from the pair's sources
xpsapv c1v ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, as psapu
xpsaas c1set arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge while arm is low and ck stands high
xpsaac c1clr arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as psaas

* capture latch
xplq c1q c1set vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum; the latch only has to settle before ck rises again
xplqn c1q c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum; only holds the latch
xnlq c1q c1set c1r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ nand, minimum; a clear is not timed
xnlqn c1r c1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ nand, minimum
xnlqa c1q armb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clears the latch while arm is low; beats plqn about 3 to 1
xpln c1n c1clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum; c1n drives only c2 and c1q
xplnq c1n c1q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xnln c1n c1clr c1ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ nand, minimum
xnlnq c1ln c1q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ nand, minimum

xpc2d c2x c1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ delay latch, open while ck is low; raises the wide pfr2 well before the next load edge at ss
xpc2ck c2 ck c2x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ delay latch clock, as pc2d
xnc2ck c2 ckn c2y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ delay latch clock, minimum
xnc2d c2y c1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ delay latch, minimum

* wire loads
cwclkb clkb vss 2f $ wire estimate
cwck ck vss 2f $ wire estimate
cwckn ckn vss 2f $ wire estimate
cwb0 b0 vss 2f $ wire estimate
cws0a s0a vss 2f $ wire estimate
cwq1 q1 vss 2f $ wire estimate
cwb1 b1 vss 2f $ wire estimate
cwb2 b2 vss 2f $ wire estimate
cwb3 b3 vss 2f $ wire estimate
cwb4 b4 vss 2f $ wire estimate
cwtermb termb vss 2f $ wire estimate
cwf f vss 2f $ wire estimate
cwfb fb vss 2f $ wire estimate
cwforce force vss 2f $ wire estimate
cwhold hold vss 2f $ wire estimate
cwseven seven vss 2f $ wire estimate
cwoddb oddb vss 2f $ wire estimate
cwc1n c1n vss 2f $ wire estimate
cwc1set c1set vss 1f $ wire estimate
cwc1clr c1clr vss 1f $ wire estimate
cwc1q c1q vss 1f $ wire estimate
cwc2 c2 vss 2f $ wire estimate
cwarmb armb vss 2f $ wire estimate
cwg1b g1b vss 2f $ wire estimate
cwg1n g1n vss 2f $ wire estimate
cwg2a g2a vss 2f $ wire estimate
cwg2b g2b vss 2f $ wire estimate
cwarmed armed vss 2f $ wire estimate
cwout out vss 10f $ wire estimate
.ends divider
