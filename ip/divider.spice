* Feedback divider

.subckt divider vdd vss clk ref arm n0 n1 n2 n3 n4 out

* clock buffer
xpckb ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 3 fF on the DCO net (cin_ff_per_um at 0.15, delay.csv)
xnckb ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 fF on the DCO net
xpck ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ about 30 fF of clock gates and wire in about one FO4 (fo4 at 0.15)
xnck ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ about 30 fF of clock gates and wire in about one FO4

* The count is kept in the complements of b0..b4 and runs up, so every carry stage is a rising-edge
* TSPC toggle that evaluates through NMOS. The terminal is the first odd count whose set bits cover n
* (n when odd, n + 1 when even), reached by a change of b0 alone, so a long carry has a cycle more to
* settle. The force window then loads 2 for odd and 3 for even moduli, which makes the period n.

* b0, loads n0 in the force window
xp0d s0x b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ first stage
xp0ck s0a ck s0x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ first stage clock
xn0d s0a b0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xp0pre s0b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
xn0a s0b s0a s0u vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ evaluate
xn0blk s0u fb s0y vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ no toggle inside the force window
xn0set s0b f s0v vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ loads a 1 for odd moduli
xn0par s0v n0 s0y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ loads a 1 for odd moduli
xn0ck s0y ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ evaluate foot
xp0q b0 s0b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ b0 carries about 15 fF and sets the terminal edge
xn0qck b0 ck s0z vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ output latch
xn0q s0z s0b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ output latch

* b1, forced low
xp1d s1x b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage
xp1ck s1w b0 s1x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.0928 pd=0.93 ps=0.93 $ first stage clock
xp1ab s1a f s1w vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ blocks the first stage while forced
xn1af s1a f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the first stage low while forced, so no toggle is pending at release
xn1d s1a b1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xp1pre s1b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xp1frc s1b fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ forces the output low
xn1a s1b s1a s1u vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate
xn1blk s1u fb s1y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55 $ no evaluation while forced
xn1ev s1y b0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xp1q b1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: about 100 ps a carry stage at ss, so five stages settle in two periods at 1.74 GHz
xn1qck b1 b0 s1z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output latch
xn1q s1z s1b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output latch
xn1hold b1 f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears b1 while b0 is low and the output latch is opaque

* b2, forced high
xp2d s2x b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage
xp2ck s2a b1 s2x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn2d s2a b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xp2pre s2v b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ precharge
xp2blk s2b f s2v vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ no precharge while forced
xn2frc s2b f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ forces the output high
xn2a s2b s2a s2y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate
xn2ev s2y b1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xp2q b2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: about 100 ps a carry stage at ss, so five stages settle in two periods at 1.74 GHz
xn2qck b2 b1 s2z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output latch
xn2q s2z s2b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output latch

* b3, forced high
xp3d s3x b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage
xp3ck s3a b2 s3x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn3d s3a b3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xp3pre s3v b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ precharge
xp3blk s3b f s3v vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ no precharge while forced
xn3frc s3b f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ forces the output high
xn3a s3b s3a s3y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate
xn3ev s3y b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xp3q b3 s3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: about 100 ps a carry stage at ss, so five stages settle in two periods at 1.74 GHz
xn3qck b3 b2 s3z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output latch
xn3q s3z s3b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output latch

* b4, forced high
xp4d s4x b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ first stage
xp4ck s4a b3 s4x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ first stage clock
xn4d s4a b4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ first stage
xp4pre s4v b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ precharge
xp4blk s4b f s4v vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ no precharge while forced
xn4frc s4b f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ forces the output high
xn4a s4b s4a s4y vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ evaluate
xn4ev s4y b3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ evaluate foot
xp4q b4 s4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: about 100 ps a carry stage at ss, so five stages settle in two periods at 1.74 GHz
xn4qck b4 b3 s4z vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output latch
xn4q s4z s4b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output latch

* terminal decode
xpua1 nd1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpun1 nd1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, static n input
xnua1 nd1 b1 ns1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ nand
xnun1 ns1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ nand
xpua2 nd2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpun2 nd2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, static n input
xnua2 nd2 b2 ns2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ nand
xnun2 ns2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ nand
xpua3 nd3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand
xpun3 nd3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, static n input
xnua3 nd3 b3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ nand
xnun3 ns3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ nand
xpux1 mupb nd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand3
xpux2 mupb nd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand3
xpux3 mupb nd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand3
xnux1 mupb nd3 nx1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ nand3, bit 3 settles last
xnux2 nx1 nd2 nx2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97 $ nand3
xnux3 nx2 nd1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ nand3
xpnb0 nb0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level
xnnb0 nb0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level

* output pulse latch
xpma mu f vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ no terminal inside the force window
xpmb mv mupb mu vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ bits 1 to 3 match
xpmc m b4 mv vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ b4 settles last, after the longest carry, so it sits next to the output
xpmd m n4 mv vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ bit 4 not part of n
xnma m f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xnmb m mupb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor
xnmc m b4 mx vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0928 pd=1.86 ps=0.93 $ nor
xnmd mx n4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86 $ nor
xpb0i b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the terminal edge
xnb0i b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the terminal edge
xpr2m r2u m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch data
xpr2o r2u b0n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch data
xpr2r r2u restartb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch data, a restart drops a pending output edge
xpr2ck r2b ck r2u vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ latch clock, open while ck is low; 2.52 um brings r2b back within half a period at ss and -55 C
xnr2ck r2b ckb r2w vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ latch clock
xnr2o r2w b0n r2x vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.3654 pd=2.81 ps=2.81 $ b0n settles last; 2.52 um stacks pull r2b down in about one FO4
xnr2m r2x m r2y vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.3654 pd=2.81 ps=2.81 $ latch data
xnr2r r2y restartb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ latch data

* force window, one period from the falling edge after the output pulse
xprsi restartb restart vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ complement
xnrsi restartb restart vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ complement
xpr3a r3v r2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ latch data
xpr3ck r3 ckb r3v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ latch clock, open while ck is high
xnr3ck r3 ck r3w vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ latch clock
xnr3a r3w r2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ latch data
xpfd fu r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ latch data
xpfr fv restart fu vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.3654 pd=2.81 ps=2.81 $ latch data, a restart opens the window half a cycle after capture
xpfl fl ck fv vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ latch clock, open while ck is low; the 2.52 um stack closes the window within half a period at ss and -55 C
xnfl fl ckb fw vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch clock
xnfd fw r3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch data
xnfr fw restart vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ latch data
xpf f fl vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 18 fF of force gates within a quarter period at 2.76 GHz
xnf f fl vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 18 fF of force gates
xpfb fb f vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 12 fF of force gates
xnfb fb f vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 12 fF of force gates

* output hold, six and a half periods
xpwa wu b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ window end: count 6 for odd, 7 for even moduli
xpwb wv b1 wu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ window end
xpwc wn b0 wv vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ window end
xpwd wn nb0 wv vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ window end
xnwa wn b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window end
xnwb wn b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ window end
xnwc wn b0 wx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ window end
xnwd wx nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ window end
xpgr gp r2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold term
xpgo gq gn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold term
xpgf gp fb gq vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold term
xpgw gp wn gq vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold term
xpgck ga ck gp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock next to the output keeps the hold terms from sharing charge onto ga
xngr ga r2b g1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ hold term
xngo g1 gn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold term
xngf g1 fb g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ hold term
xngw g2 wn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ hold term
xpgpre gb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xnga gb ga gy vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ evaluate
xngck gy ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ evaluate foot
xpgq g gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output
xngqck g ck gz vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ output latch
xngq gz gb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ output latch
xpgi gn g vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ complement
xngi gn g vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ complement

* output
xpon1 out r2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ out: 10 fF wire, detector, fbinv and compare inputs, about 18 fF in one FO4
xpon2 out gn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ out
xnon1 out r2b os vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81 $ out
xnon2 os gn vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62 $ out

* Restart: while arm is high, the first rising edge that sees ref high opens the force window half a
* period later and drops a pending output pulse, so the next output edge falls n - 1 periods after
* the capturing edge. In lock that is the schedule the divider already keeps.

* restart capture
xpc1r c1p ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage nand
xpc1m c1p arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage nand
xpc1ck c1a ck c1p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage clock
xnc1r c1a ref c1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ first stage nand
xnc1m c1s arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ first stage nand
xpc1pre c1b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xnc1a c1b c1a c1y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ evaluate
xnc1ck c1y ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ evaluate foot
xpc1q c1n c1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output
xnc1qck c1n ck c1z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ output latch
xnc1q c1z c1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ output latch
xpc2d c2p c1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ first stage
xpc2ck c2a ck c2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ first stage clock
xnc2d c2a c1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first stage
xpc2pre c2b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge
xnc2a c2b c2a c2y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ evaluate
xnc2ck c2y ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ evaluate foot
xpc2q c2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output
xnc2qck c2 ck c2z vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ output latch
xnc2q c2z c2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ output latch
xprs1 rsu c1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94 $ nor
xprs2 restart c2 rsu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97 $ nor
xnrs1 restart c1n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ nor
xnrs2 restart c2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ nor

* wire loads
cwck ck vss 2f $ wire estimate
cwckb ckb vss 2f $ wire estimate
cwb0 b0 vss 2f $ wire estimate
cwb1 b1 vss 2f $ wire estimate
cwb2 b2 vss 2f $ wire estimate
cwb3 b3 vss 2f $ wire estimate
cwb4 b4 vss 2f $ wire estimate
cwmupb mupb vss 2f $ wire estimate
cwm m vss 2f $ wire estimate
cwb0n b0n vss 2f $ wire estimate
cwnd1 nd1 vss 2f $ wire estimate
cwnd2 nd2 vss 2f $ wire estimate
cwnd3 nd3 vss 2f $ wire estimate
cwr2b r2b vss 2f $ wire estimate
cwr3 r3 vss 2f $ wire estimate
cwfl fl vss 2f $ wire estimate
cwf f vss 2f $ wire estimate
cwfb fb vss 2f $ wire estimate
cwrestartb restartb vss 2f $ wire estimate
cwg g vss 2f $ wire estimate
cwgn gn vss 2f $ wire estimate
cwwn wn vss 2f $ wire estimate
cwc1n c1n vss 2f $ wire estimate
cwc2 c2 vss 2f $ wire estimate
cwrestart restart vss 2f $ wire estimate
cwnb0 nb0 vss 2f $ wire estimate
cwout out vss 10f $ wire estimate
.ends divider
