* noniq clocked comparator

.subckt comparator inp inm clk pd icmp out vdd vss

* bias the preamplifier
Xdio icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA from the bias cell, wide for a low Vsg
Xtail1 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode, 2 uA tail with Xtail2
Xtail2 tail icmp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode

* amplify the input
Xpa da inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ low Vt leaves 0.24 V on the tail at ss 1.7 V, 60 um2 for a 2 mV pair offset
Xpb db inm tail vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to Xpa
Xla da da vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion: gain near 3, output near 0.85 V for the latch pair
Xlb db db vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xla

* resolve the decision
Xsat latchtail clkin vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak tail lets the pair build up the imbalance before regeneration
Xs1 x1 da latchtail vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, its offset divided by the preamplifier gain
Xs2 x2 db latchtail vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xs1
Xs3 lata latb x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupled
Xs4 latb lata x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupled
Xs5 lata latb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled, L 0.35 because a 0.15 um pfet leaks 18 nA at ff 70 C
Xs6 latb lata vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled
Xr1 lata clkin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
Xr2 latb clkin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
Xr3 x1 clkin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
Xr4 x2 clkin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge

* buffer the latch outputs
Xiap setq latb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both latch nodes
Xian setq latb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xibp resetq lata vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal loads on both latch nodes
Xibn resetq lata vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* hold the decision, clear on pd
Xq1p q1 resetq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xq2p q2 qb q1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xq3p q pd q2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xq1n q resetq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xq2n q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xq3n q pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xb1p b1 setq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xb2p qb q b1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xb1n qb setq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xb2n qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* drive the output
Xop out qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 15 fF in under 1 ns
Xon out qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 15 fF in under 1 ns

* gate the clock with pd
Xc1p clkn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xc2p clkn pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xc1n clkn clk c1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xc2n c1 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xc3p clkin clkn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the latch tail and four precharge gates
Xc3n clkin clkn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch tail and four precharge gates

* shut the bias in power-down
Xipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xoff icmp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the bias gate to vdd

* wire loads
Cw1 icmp vss 5f $ wire
Cw2 tail vss 3f $ wire
Cw3 da vss 2f $ wire
Cw4 db vss 2f $ wire
Cw5 latchtail vss 1f $ wire
Cw6 x1 vss 1f $ wire
Cw7 x2 vss 1f $ wire
Cw8 lata vss 2f $ wire
Cw9 latb vss 2f $ wire
Cw10 setq vss 1f $ wire
Cw11 resetq vss 1f $ wire
Cw12 q vss 1f $ wire
Cw13 qb vss 1f $ wire
Cw14 q1 vss 0.5f $ wire
Cw15 q2 vss 0.5f $ wire
Cw16 b1 vss 0.5f $ wire
Cw17 clkn vss 1f $ wire
Cw18 c1 vss 0.5f $ wire
Cw19 clkin vss 3f $ wire
Cw20 pdb vss 2f $ wire

.ends comparator
