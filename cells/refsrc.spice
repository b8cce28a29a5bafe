* noniq reference sources

.subckt refsrc iref sum dump up dn rng pd vdd vss

* take IREF in a cascoded diode
* Every matched unit is three devices in series, because the kit's models stop at L = 20 um.
Xmn0a1 mn0a_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit: three 4/20 in series (4/60), gm/Id 21 at 12.5 nA, 0.45% sigma against 1.2% for the former 2/20
Xmn0a2 mn0a_2 iref mn0a_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmn0a3 ndiode iref mn0a_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmn0b1 mn0b_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmn0b2 mn0b_2 iref mn0b_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmn0b3 ndiode iref mn0b_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmn0c1 mn0c_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmn0c2 mn0c_2 iref mn0c_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmn0c3 ndiode iref mn0c_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmn0d1 mn0d_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmn0d2 mn0d_2 iref mn0d_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmn0d3 ndiode iref mn0d_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xcn0a iref vcasn ndiode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt leaves 0.20 to 0.24 V on the mirror at every corner
Xcn0b iref vcasn ndiode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcn0c iref vcasn ndiode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcn0d iref vcasn ndiode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode

* bias the cascodes
* vcasn is fed through its own PMOS branch, so that no loop through the PMOS reference can hold every branch off.
Xmb1 pbias iref mb1 vss sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ W/L 1.3/20, near a unit's 4/60, for about 12.5 nA, bias only
Xsb1 mb1 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the branch in power-down, where iref stays biased
Xpb1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias only, accuracy not needed
Xpb2 vcasn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of Xpb1
Xnb vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.56 V at 12.5 nA, 0.22 V above the cascode Vgs
Xmb3 vcasp iref mb3 vss sky130_fd_pr__nfet_01v8 W=1.3 L=20 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as Xmb1
Xsb3 mb3 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xsb1
Xpb3 vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1.0 V at 12.5 nA leaves the UP mirrors 0.20 V of Vsd at ss_cold and 0.26 V at ff_hot

* sink the PMOS reference
Xmr11 mr1_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmr12 mr1_2 iref mr1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmr13 nsink iref mr1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmr21 mr2_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmr22 mr2_2 iref mr2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmr23 nsink iref mr2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmr31 mr3_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmr32 mr3_2 iref mr3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmr33 nsink iref mr3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmr41 mr4_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmr42 mr4_2 iref mr4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmr43 nsink iref mr4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xcr1 pgate vcasn nsink vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcr2 pgate vcasn nsink vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcr3 pgate vcasn nsink vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcr4 pgate vcasn nsink vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode

* mirror it into a cascoded PMOS diode
Xmp0a1 mp0a_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit: three 2/20 in series (2/60), gm/Id 13 at 12.5 nA, 0.7% sigma against 1.4% for the former 2/20
Xmp0a2 mp0a_2 pgate mp0a_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmp0a3 pdiode pgate mp0a_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmp0b1 mp0b_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmp0b2 mp0b_2 pgate mp0b_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmp0b3 pdiode pgate mp0b_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmp0c1 mp0c_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmp0c2 mp0c_2 pgate mp0c_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmp0c3 pdiode pgate mp0c_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmp0d1 mp0d_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmp0d2 mp0d_2 pgate mp0d_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmp0d3 pdiode pgate mp0d_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xcp0a pgate vcasp pdiode vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and short for a low Vsg
Xcp0b pgate vcasp pdiode vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode
Xcp0c pgate vcasp pdiode vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode
Xcp0d pgate vcasp pdiode vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode

* copy four DN units
Xmd11 md1_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmd12 md1_2 iref md1_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmd13 nd1 iref md1_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmd21 md2_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmd22 md2_2 iref md2_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmd23 nd2 iref md2_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmd31 md3_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmd32 md3_2 iref md3_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmd33 nd3 iref md3_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xmd41 md4_1 iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
Xmd42 md4_2 iref md4_1 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, second of three
Xmd43 nd4 iref md4_2 vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, third of three
Xcd1 ydn vcasn nd1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcd2 ydn2 vcasn nd2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcd3 ydn3 vcasn nd3 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode
Xcd4 ydn4 vcasn nd4 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode

* copy four UP units
Xmu11 mu1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmu12 mu1_2 pgate mu1_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmu13 pu1 pgate mu1_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmu21 mu2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmu22 mu2_2 pgate mu2_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmu23 pu2 pgate mu2_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmu31 mu3_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmu32 mu3_2 pgate mu3_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmu33 pu3 pgate mu3_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xmu41 mu4_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xmu42 mu4_2 pgate mu4_1 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, second of three
Xmu43 pu4 pgate mu4_2 vdd sky130_fd_pr__pfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, third of three
Xcu1 yup vcasp pu1 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode
Xcu2 yup2 vcasp pu2 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode
Xcu3 yup3 vcasp pu3 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode
Xcu4 yup4 vcasp pu4 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit cascode

* route units 2 to 4 by range
Xsru2 yup2 join yup vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size keeps the channel charge near 0.2 fC
Xsru3 yup3 join yup vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xsru4 yup4 join yup vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xsrd2 ydn2 join ydn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xsrd3 ydn3 join ydn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xsrd4 ydn4 join ydn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtru2 yup2 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtru3 yup3 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtru4 yup4 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtrd2 ydn2 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtrd3 ydn3 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xtrd4 ydn4 park dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* steer the packets
Xsup yup upsum sum vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low Vt conducts at 0.85 V with VDD 1.7 V
Xtup yup updump dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size
Xsdn ydn dnsum sum vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low Vt conducts at 0.85 V with VDD 1.7 V
Xtdn ydn dndump dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size

* delay UP
Xiu1p upslow1 up vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets a few ns of overlap
Xiu1n upslow1 up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xiu2p uplate upslow1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xiu2n uplate upslow1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* turn the UP sum switch on first and off last
Xou1p upor1 up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 because a 0.15 um pfet leaks 18 nA at ff 70 C
Xou2p upnor uplate upor1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xou1n upnor up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xou2n upnor uplate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xou3p upsum upnor vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xou3n upsum upnor vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xau1p updump up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xau2p updump uplate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xau1n updump up upand1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xau2n upand1 uplate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* delay DN
Xid1p dnslow1 dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets a few ns of overlap
Xid1n dnslow1 dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xid2p dnlate dnslow1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xid2n dnlate dnslow1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* turn the DN sum switch on first and off last
Xod1p dnor1 dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xod2p dnnor dnlate dnor1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xod1n dnnor dn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xod2n dnnor dnlate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xod3p dnsum dnnor vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xod3n dnsum dnnor vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xad1p dndump dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xad2p dndump dnlate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xad1n dndump dn dnand1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xad2n dnand1 dnlate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* delay RNG
Xir1p rngslow1 rng vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets a few ns of overlap
Xir1n rngslow1 rng vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xir2p rnglate rngslow1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xir2n rnglate rngslow1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* turn the new path on first and the old one off last
Xar1p join rng vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xar2p join rnglate vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xar1n join rng rngand1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xar2n rngand1 rnglate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xor1p rngor1 rng vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xor2p rngnor rnglate rngor1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xor1n rngnor rng vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xor2n rngnor rnglate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xor3p park rngnor vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xor3n park rngnor vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic

* shut every branch in power-down
* In power-down IREF keeps flowing through the NMOS diode, so that the units' gates stay charged.
* Pulled to vss, they took IREF alone up to 190 us to charge after PD fell, and the first window
* starts 143 us after PD falls. The cascodes and Xsb1, Xsb3 still shut every supply branch.
Xipdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic, L 0.35 against leakage
Xipdn pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum-size logic
Xoffn1 iref pd ndiode vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypasses the diode's cascodes, whose leakage ends in the diode anyway
Xoffn2 vcasn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xoffp1 pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel: leakage would bypass the PMOS diode
Xoffp2 pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel
Xoffp3 vcasp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel

* wire loads
Cw1 iref vss 10f $ wire
Cw2 ndiode vss 3f $ wire
Cw3 vcasn vss 5f $ wire
Cw4 vcasp vss 5f $ wire
Cw5 pbias vss 2f $ wire
Cw6 nsink vss 2f $ wire
Cw7 pgate vss 8f $ wire
Cw8 pdiode vss 3f $ wire
Cw9 nd1 vss 1f $ wire
Cw10 nd2 vss 1f $ wire
Cw11 nd3 vss 1f $ wire
Cw12 nd4 vss 1f $ wire
Cw13 pu1 vss 1f $ wire
Cw14 pu2 vss 1f $ wire
Cw15 pu3 vss 1f $ wire
Cw16 pu4 vss 1f $ wire
Cw17 ydn vss 3f $ wire
Cw18 ydn2 vss 2f $ wire
Cw19 ydn3 vss 2f $ wire
Cw20 ydn4 vss 2f $ wire
Cw21 yup vss 3f $ wire
Cw22 yup2 vss 2f $ wire
Cw23 yup3 vss 2f $ wire
Cw24 yup4 vss 2f $ wire
Cw25 join vss 3f $ wire
Cw26 park vss 3f $ wire
Cw27 upsum vss 1f $ wire
Cw28 updump vss 1f $ wire
Cw29 dnsum vss 1f $ wire
Cw30 dndump vss 1f $ wire
Cw31 upslow1 vss 1f $ wire
Cw32 uplate vss 1f $ wire
Cw33 upnor vss 1f $ wire
Cw34 upor1 vss 0.5f $ wire
Cw35 upand1 vss 0.5f $ wire
Cw36 dnslow1 vss 1f $ wire
Cw37 dnlate vss 1f $ wire
Cw38 dnnor vss 1f $ wire
Cw39 dnor1 vss 0.5f $ wire
Cw40 dnand1 vss 0.5f $ wire
Cw41 rngslow1 vss 1f $ wire
Cw42 rnglate vss 1f $ wire
Cw43 rngnor vss 1f $ wire
Cw44 rngor1 vss 0.5f $ wire
Cw45 rngand1 vss 0.5f $ wire
Cw46 pdb vss 2f $ wire
Cw47 mb1 vss 0.5f $ wire
Cw48 mb3 vss 0.5f $ wire

.ends refsrc
