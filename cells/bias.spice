* bias: OTA and comparator bias

.subckt bias ibias icmp ptail nbias ncas pcas pd vdd vss

* Every mirror device is 7 um wide or more, or sits at the width of its copy,
* because narrow devices of the kit carry up to twice the current density at
* the same Vgs.

* reference diode
XSref ibias pd_n ref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMref ref ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, gm/Id 20 from the nfet_01v8 L=4 table

* comparator current
XSicmp icmp pd_n icmp_sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMicmp icmp_sink ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA copy of XMref

* tail gate
XMptail ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 W=14.4 L=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 2 uA, gm/Id 16.4 from the pfet_01v8 L=1 table, the OTA tail density
XSptail ptail pd_n ptail_sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMptailn ptail_sink ref vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA copy of XMref

* nmos cascode gate
XMncasp ncas_source ptail vdd vdd sky130_fd_pr__pfet_01v8 W=7.2 L=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 1 uA copy of XMptail
XSncas ncas_source pd_n ncas vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=4 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ gm/Id 9.4 from the nfet_01v8 L=4 table: 0.16 V above the cascode Vgs

* Sink gate from a cascoded replica of the OTA sink, so that the sinks copy it
* at their own Vds of 0.16 V.
XMnbiasp nbias_source ptail vdd vdd sky130_fd_pr__pfet_01v8 W=14.4 L=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ 2 uA copy of XMptail
XSnbias nbias_source pd_n nbias vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMnbiasc nbias ncas nbias_mid vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ density of the OTA nmos cascodes
XMnbiass nbias_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=9.6 L=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 2 uA, density of the OTA sinks, gm/Id 20.4 from the nfet_01v8 L=2 table

* pmos cascode gate
XMpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, gm/Id about 5: length trimmed in the ota_gain bench for 0.12 to 0.16 V across the OTA top mirror
XSpcas pcas pd_n pcas_sink vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch
XMpcasn pcas_sink ref vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA copy of XMref

* power-down
XMinvp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, long for low leakage
XMinvn pd_n pd vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMoffref ref pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate low
XMoffpt ptail pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate high
XMoffnc ncas pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate low
XMoffnb nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate low
XMoffpc pcas pd_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate high

* Sink the IBIAS current to vss in power-down, where the reference diode is open and the pin
* would otherwise float to the compliance of the source.
XSibias ibias pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.2 kOhm on at ss 0 C and 1.7 V (2.2 mV at 1 uA), 3 pA off at ff 70 C with the pin at 0.6 V (op runs)

* wire loads
Cwref ref vss 5f
Cwptail ptail vss 5f
Cwnbias nbias vss 5f
Cwncas ncas vss 5f
Cwpcas pcas vss 5f
Cwicmp icmp_sink vss 2f
Cwptails ptail_sink vss 2f
Cwncass ncas_source vss 2f
Cwnbiass nbias_source vss 2f
Cwnbiasm nbias_mid vss 2f
Cwpcass pcas_sink vss 2f
Cwpdn pd_n vss 2f
.ends bias
