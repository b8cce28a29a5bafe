* integrator

.subckt integrator sum out oa vcm p0 p0b p1 p1b aze azeb az azb in inb pd tie ptail nbias ncas pcas vdd vss

* amplifier
* Its output oa is a port of its own, joined to out in the top cell, so that the
* loop bench can open the loop between them. Each booster drives its cascode gate.
XA pos sum oa ncas_r ncas_r pcas_r pcas_r ptail nbias ncas pcas pd vdd vss ota

* feedback capacitor, four 2 pF units
XCF1 ca cb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF at 2 fF/um2, 62.5 mV per 50 nA packet with the other three
XCF2 ca cb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ one of four equal units, so the array can be drawn common-centroid
XCF3 ca cb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ unit
XCF4 ca cb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ unit

* summing node capacitor
XCS sum vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF sets the integrating loop's feedback factor: crossing 4.6 MHz and 72 deg at ss_cold, against 8.6 MHz and 60 deg on SUM's own capacitance

* flip switches, phase 0
XF0AN ca p0 sum vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 11 kOhm at ss_cold: Cf settles in 0.1 us, far inside the half clock
XF0AP ca p0b sum vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet for equal conductance
XF0BN cb p0 out vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XF0AN
XF0BP cb p0b out vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full swing: OUT spans 0.27 to 1.43 V

* flip switches, phase 1
XF1AN ca p1 out vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XF0AN
XF1AP ca p1b out vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XF0AP
XF1BN cb p1 sum vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XF0AN
XF1BP cb p1b sum vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XF0AP

* offset storage, top plate on the amplifier input
XCOS pos a sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF: 0.1 mV per fC of charge left on the input

* unity feedback during AZ, resets Cf too
XFBN out az sum vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 kOhm at ss_cold with 0.85 V across it; the AZ loop's phase margin needs it
XFBP out azb sum vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet for equal conductance

* Cos bottom plate to SUM during AZ
XSAN a az sum vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens while pos is already held, so its charge does not matter
XSAP a azb sum vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

* Cos bottom plate to VCM while integrating
XSIN a in vcm vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the stored offset moves onto pos through this one
XSIP a inb vcm vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

* amplifier input to VCM during AZ, opened first
* Nothing else touches pos, so its leakage sets the drift of the stored offset
* over a 64-period window. The nfet alone switches pos. XSPP is held off with its
* gate and source on VCM, so that only its drain junction touches pos and leaks
* the nfet junction's current back in. Keep XSPP out of the switch, because with
* its gate at VDD its GIDL grows steeply with VDD. The two junctions' leakage
* rises by different factors with temperature, so the drains are drawn to split
* the residue between 60 and 70 C, about 0.37 fA either way.
* Nothing inside uses azeb; the port stays for the top cell and the benches.
XSPN pos aze vcm vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1281 as=0.1218 pd=1.45 ps=1.42 $ minimum width for the least charge on pos; drain drawn 0.015 um longer for the balance
XSPP pos vcm vcm vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1491 as=0.1218 pd=1.55 ps=1.42 $ L=1 keeps the channel under 0.01 fA with 15 mV across it at ff 70 C; drain drawn 0.065 um longer, so its junction leaks the nfet's current back in

* summing node and output to VCM while tie is high
* This keeps a reactive electrode at its operating point while the channel
* sleeps, so the first window after wake-up starts in steady state. The clock
* generator holds p0 and both AZ phases on in power-down, so Cf and Cos sit
* between tied plates and carry no charge into AZ. The top cell releases tie
* half a clock after pd, once the amplifier has started, because its start
* moves OUT by about 0.1 V.
XPDI tieb tie vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long for low leakage in power-down
XPDJ tieb tie vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long for low leakage in power-down
XSDN sum tie vcm vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 kOhm at ss_cold: 24 nA of load current leaves IN within 0.4 mV of VCM
XSDP sum tieb vcm vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet
XODN out tie vcm vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XSDN, so the amplifier's start barely moves OUT
XODP out tieb vcm vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the nfet

.ends integrator
