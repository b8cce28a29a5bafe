* ota: folded cascode with boosted output cascodes

.subckt ota inp inn out nboost ncas_r pboost pcas_r ptail nbias ncas pcas pd vdd vss

* tail
XMtail tail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=152 L=1 ad=44.08 as=44.08 pd=304.6 ps=304.6 $ 20 uA, gm/Id 16.5 from the pfet_01v8 L=1 table: Vdsat 0.08 V inside the 0.23 V left at ss_cold

* Each input device is split. Only a quarter of its width feeds the fold node
* and the rest is dumped to vss, which keeps the tail at 20 uA while Gm stays
* near 36 uS. Twice that Gm leaves the integrating loop at 46 deg at ss_cold, and
* a capacitor on OUT that mends it leaves the AZ loop, closed through the 15 kOhm
* feedback switch, at 48 deg. The dump costs noise, because the folding sinks'
* noise is referred to the input through the reduced Gm of 36 uS, and it costs
* virtual ground, because every packet leaves a step of I/Gm on SUM (1.4 mV for
* 50 nA).
XMinp fold_l inp tail tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2.5 uA, gm/Id 14.4 from the pfet_01v8_lvt L=1 table: 36 uS
XMinn fold_r inn tail tail sky130_fd_pr__pfet_01v8_lvt W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ matched to XMinp
XMdumpp vss inp tail tail sky130_fd_pr__pfet_01v8_lvt W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 7.5 uA at the density of XMinp
XMdumpn vss inn tail tail sky130_fd_pr__pfet_01v8_lvt W=42 L=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ matched to XMdumpp

* folding sinks
XMsinkl fold_l nbias vss vss sky130_fd_pr__nfet_01v8 W=33.6 L=2 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ 7.3 uA, 3.5x the bias replica, gm/Id 20.4 from the nfet_01v8 L=2 table at Vds 0.16 V
XMsinkr fold_r nbias vss vss sky130_fd_pr__nfet_01v8 W=33.6 L=2 ad=9.744 as=9.744 pd=67.78 ps=67.78 $ matched to XMsinkl

* nmos cascodes, the output one boosted
XMcasnl mirror ncas fold_l vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4.9 uA, gm/Id 21.4 from the nfet_01v8 L=1 table: Vdsat 0.06 V
XMcasnr out ncas_r fold_r vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XMcasnl

* top mirror and pmos cascodes, the output one boosted
XMmirl top_l mirror vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 4.9 uA, gm/Id 16.3 from the pfet_01v8 L=1 table: Vdsat 0.08 V
XMmirr top_r mirror vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to XMmirl
XMcaspl mirror pcas top_l vdd sky130_fd_pr__pfet_01v8 W=36 L=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 4.9 uA, gm/Id 16.5 from the pfet_01v8 L=1 table: gm*ro 470
XMcaspr out pcas_r top_r vdd sky130_fd_pr__pfet_01v8 W=36 L=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to XMcaspl

* Booster of the nmos cascode. It holds fold_r at fold_l, which ncas sets.
* Its output nboost and the cascode gate ncas_r are separate ports, so that a
* bench can open this loop; the integrator joins them.
XMnbt nboost_tail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=7.2 L=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 uA, half the width of the bias diode
XMnbl nboost_load fold_l nboost_tail nboost_tail sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, gm/Id 15 from the pfet_01v8 L=1 table, 1 V of Vsg lifts the pair above fold_l
XMnbr nboost fold_r nboost_tail nboost_tail sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMnbl
XMnbd nboost_load nboost_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, gm/Id 17 from the nfet_01v8 L=2 table: gm*ro 200
XMnbo nboost nboost_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMnbd
XCnb nboost vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF halves the loop's crossing to about 11 MHz, clear of its mirror pole: 82 deg at ss_cold against 62

* Booster of the pmos cascode. Followers shift top_l and top_r down by 0.75 V,
* so that an lvt pair can drive pcas_r near 0.55 V. Its output pboost and the
* cascode gate pcas_r are separate ports, as for the nmos booster.
XMshl vdd top_l shift_l vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.47 uA follower, gm/Id 21 from the nfet_01v8 L=1 table
XMshr vdd top_r shift_r vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMshl
XMshln shift_l nbias vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.47 uA at the sink density
XMshrn shift_r nbias vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched to XMshln
XMpbt pboost_tail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 0.7 uA, a quarter of the bias diode width
XMpbl pboost_load shift_l pboost_tail pboost_tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.34 uA, gm/Id 14.6 from the pfet_01v8_lvt L=1 table
XMpbr pboost shift_r pboost_tail pboost_tail sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMpbl
XMpbd pboost_load pboost_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.34 uA, gm/Id 19 from the nfet_01v8 L=2 table: gm*ro 190
XMpbo pboost pboost_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMpbd

* power-down
XMinvp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, long for low leakage
XMinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMoffn nboost pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode gate low
XMoffp pboost pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode gate high
XMoffm mirror pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gate high
XMoffb pboost_load pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ booster load gate low
XMoffl shift_l pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ booster pair off, else pboost leaks to pboost_load
XMoffr shift_r pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ booster pair off

.ends ota
