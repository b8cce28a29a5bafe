* noniq input current buffer

.subckt inbuf in out vcm ptail bz ba pd vdd vss

* control complements
XIbzp bzb bz vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage in power-down
XIbzn bzb bz vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down
XIdp bzd bzb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow, a few ns behind bzb
XIdn bzd bzb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIdbp bzdb bzd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage in power-down
XIdbn bzdb bzd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down
XIbap bab ba vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage in power-down
XIban bab ba vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down
XIpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long for low leakage in power-down
XIpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage in power-down

* reference from the bias cell
XSr pr pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down switch; with ptail at vdd the copy alone leaks nanoamperes at ff_hot
XPr nb ptail pr vdd sky130_fd_pr__pfet_01v8 W=7.2 L=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 uA copy of the bias cell's 14.4/1 diode
XN0 nb nb vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong inversion, so every copy below is a long low-gm source
XN1 pb nb vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1 uA copy of XN0
XP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos reference, strong inversion

* input bias source and sink
* Their current noise reaches SUM undivided, so both are long strong-inversion devices
* at a fraction of their reference.
* XIb and XNr are stacks of five units of their references, so that their ratio holds
* at every corner and XMcg's replica carries the current of XIb.
XIb1 ib1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 220 nA, one fifth of XP0
XIb2 ib2 pb ib1 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ second of five
XIb3 ib3 pb ib2 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ third of five
XIb4 ib4 pb ib3 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fourth of five
XIb5 x pb ib4 vdd sky130_fd_pr__pfet_01v8 W=5 L=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fifth of five
XIs ys nb vss vss sky130_fd_pr__nfet_01v8 W=1.1 L=20 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 400 nA
XIsc y nb ys vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode on the reference gate: the sink's conductance at y against gm of XMf is the gain error

* common-gate device and folding cascode
XMcg y g x x sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 200 nA for the most gm; lvt in its own well on x, so that g stays above 0.3 V at ss_cold
XMf o vbf y vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 nA near weak inversion, its gm against the output conductance at y sets the gain

* folding cascode gate, a replica of XMf on a diode that sets the level of y
XPf vbf pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 200 nA, as XIb
XNfr vbf vbf ny vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of XMf
XNy ny ny vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ y near 0.5 V, leaving XIs and XMcg room at every corner

* fixed capacitance at x
* It sets the least load of the loop, so the margin holds from a bare pin to 2.04 nF.
XCx1 vss x vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor, 3.4 pF
XCx2 vss x vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=23 $ 23 more, about 80 pF in all

* loop amplifier
XSt pt pd vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ power-down switch, wide to leave XPt its Vsd
XPt tl ptail pt vdd sky130_fd_pr__pfet_01v8 W=32.4 L=1 ad=9.396 as=9.396 pd=65.38 ps=65.38 $ 4.5 uA copy of the bias cell's diode
* Each branch is a self-cascode, a standard-Vt device under an lvt one on the same
* gate, for an output resistance near 100 MOhm at g, where a plain pair left the
* loop a gain of 34 at 390 Hz.
XM1 g1 xa tl vdd sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 2.25 uA near weak inversion, about 38 uS
XM1c g xa g1 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt: 0.3 to 0.4 V across XM1
XM2 m1 r tl vdd sky130_fd_pr__pfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM1
XM2c m r m1 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM1c
XM3 m3 m vss vss sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror diode
XM3c m m m3 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-cascode
XM4 g2 m vss vss sky130_fd_pr__nfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output
XM4c g m g2 vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-cascode, g sits 0.25 to 0.5 V

* compensation, a zero resistor and a gate capacitor to vdd
XRz1 g rz1 vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm each, 1.2 MOhm in all
XRz2 rz1 rz2 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz3 rz2 rz3 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz4 rz3 rz4 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz5 rz4 rz5 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz6 rz5 rz6 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz7 rz6 rz7 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz8 rz7 rz8 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz9 rz8 rz9 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz10 rz9 rz10 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz11 rz10 rz11 vss sky130_fd_pr__res_high_po_0p35 l=100
XRz12 rz11 c vss sky130_fd_pr__res_high_po_0p35 l=100
XCc vdd c vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=9 $ about 30 pF

* amplifier reference input, a replica of XMcg from VCM
XNr1 nr1 nb vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one fifth of XN0, the current of XIb
XNr2 nr2 nb nr1 vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ second of five
XNr3 nr3 nb nr2 vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ third of five
XNr4 nr4 nb nr3 vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fourth of five
XNr5 rsink nb nr4 vss sky130_fd_pr__nfet_01v8 W=2.5 L=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fifth of five
XPrep rsink rsink vcm vcm sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of XMcg at the current of XIb
XRr rsink vdd r vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ filter
XCr vdd r vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.2 pF

* offset storage in series with the amplifier input
* The plate away from the amplifier sits on VCM itself while ba is high, not on x,
* so that the tie's drop from the bias of XIb is not stored.
XCaz1 p xa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF, two units against 0.4 pF of amplifier gate
XCaz2 p xa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ second unit
XSpvn p ba vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSpvp p bab vcm vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSpxn p bab x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the loop: 4 pF on a few kOhm is far above the crossing
XSpxp p ba x vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSaz xa ba g vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unity feedback while ba is high
XDaz xa bab xa vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy

* x to VCM while ba is high
XSxn x ba vcm vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSxp x bab vcm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin to buffer, open while bz is high
XSin in bzb x vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ lvt with XSip, about 200 Ohm at ss_cold 1.7 V
XSip in bz x vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pin to VCM while bz is high
* IN's offset from the tie's drop is charge on the electrode when IN joins x, so the
* tie is as strong as the input switch.
XStn in bz vcm vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.5 kOhm at ss_cold with XStp: 60 nA leaves IN within 30 uV of VCM
XStp in bzb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensating source, a cascoded current copier
XPc dc h vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 200 nA at Vov 0.23 V, gm 2 uS; lvt keeps h, and o while sampling, above y at ss_cold
XPcc o vbc dc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode in weak inversion, so o may move from the sampled level to VCM
XCh1 h vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
XCh2 h vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ unit
XCh3 h vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ unit
XCh4 h vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ unit, 8 pF in all
* The p+ junctions of XShp and XDhp leak into h, about 220 fA at ff_hot, and an
* n+ diode of matched leakage takes it out again. Both rise about a hundredfold
* from 27 to 70 C, so the balance holds over temperature.
XDlk vss h sky130_fd_pr__diode_pw2nd_05v5 area=1.13 pj=4.3
XShp h bzb o vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ samples while bz is high; h sits 0.9 to 1.45 V, where a pfet alone conducts
XDhp h bzd h vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half-size dummy, closed once XShp is open

* copier cascode gate
XNc vbc nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 200 nA
XPbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.45 V more Vsg than XPcc, left across XPc

* output to SUM while bz is low
* Driven from the delayed bzd, so that h is held before o leaves its sampled level.
XSon o bzdb out vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSop o bzd out vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down, gates to their off rails
XOnb nb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOpb pb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XObf vbf pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XObc vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOg g pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOo o pd vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ o and, through XShp, h to VCM: XPcc is off, and neither XSop nor a device on h leaks

* wire loads
Cwx x vss 20f
Cwy y vss 5f
Cwys ys vss 2f
Cwo o vss 10f
Cwg g vss 5f
Cwxa xa vss 3f
Cwp p vss 3f
Cwh h vss 3f
Cwdc dc vss 2f
Cwtl tl vss 3f
Cwpt pt vss 3f
Cwpr pr vss 2f
Cwm m vss 3f
Cwg1 g1 vss 2f
Cwg2 g2 vss 2f
Cwm1 m1 vss 2f
Cwm3 m3 vss 2f
Cwnb nb vss 5f
Cwpb pb vss 5f
Cwbf vbf vss 3f
Cwbc vbc vss 3f
Cwny ny vss 2f
Cwib ib1 vss 1f
Cwib2 ib2 vss 1f
Cwib3 ib3 vss 1f
Cwib4 ib4 vss 1f
Cwnr nr1 vss 1f
Cwnr2 nr2 vss 1f
Cwnr3 nr3 vss 1f
Cwnr4 nr4 vss 1f
Cwr r vss 2f
Cwc c vss 2f
Cwbz bzb vss 3f
Cwba bab vss 3f
Cwpd pdb vss 2f
Cwbzd bzd vss 10f $ with XIdp and XIdn, about 2 ns of delay
Cwbzdb bzdb vss 3f
.ends inbuf
