* Spine root buffer

.subckt outbuf vdd vss in out

* skewed first stage
* The divide-by-2's output falls one stage later than it rises, which stretches its high time. A strong
* PMOS here answers the falling input faster than the rising one and takes that stage back.
XP1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ 4.4x the NMOS (balanced is 2x): 49.5 to 50.4 % duty at 500 MHz from ss -55 C to ss 125 C (5x left 49.1 % at ss -55 C)
XN1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=2.18 ps=2.18 $ weak side; input load about 8 fF on the divide-by-2

* taper of about 3.5 per stage into the spine root
XP2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ FO3.5 on stage 1
XN2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Wp/Wn = 2
XP3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ FO3.5 on stage 2
XN3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Wp/Wn = 2
XP4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 60 um: about 60 ps edges into the 250 fF spine root
XN4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Wp/Wn = 2

* wire load estimates
CW1 s1 vss 3f
CW2 s2 vss 5f
CW3 s3 vss 10f
.ends outbuf
