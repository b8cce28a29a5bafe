* hold: leakage of the stored-offset node while integrating
.option num_threads=1
* The default gmin puts 1 pS across every junction, about 1 pA here, which
* would hide the femtoamp leakage this bench is for.
.option gmin=1e-18
.param tlong = 164m
.param cpos = 2.15p

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters, integrating with FLIP low
VAZI azin 0 {vdd}
VFLI flin 0 {vdd}
VPDI pdin 0 {vdd}
XIAZ az azin vddb vss hold_inv
XIFL flip flin vddb vss hold_inv
XIPD pd pdin vddb vss hold_inv

.subckt hold_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends hold_inv

* integrator, electrode at rest
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
XCLK flip az pd p0 p0b p1 p1b aze azeb azs azsb ins insb vdda vss clkgen
XI sum out out vcm p0 p0b p1 p1b aze azeb azs azsb ins insb pd pd ptail nbias ncas pcas vdda vss integrator
XCMP out vcm vss pd icmp cmp vdda vss comparator
RE sum vcm 200k
.include $ROOT/cells/integrator.spice

* The held node is pinned 15 mV below VCM, a 3-sigma stored offset; the source
* then carries exactly the current that would move it, switches, junctions and
* amplifier gate together.
VHOLD xi.pos vcm -15m

* figures
.meas tran ileak avg i(VHOLD) from=50u to=100u
.meas tran leak_fa param='ileak*1e15'
.meas tran droop_mv param='ileak*tlong/cpos*1e3'

.tran 100n 100u 0 1u
.save i(VHOLD)
.end
