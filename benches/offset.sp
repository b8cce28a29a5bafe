* offset: integrator offset before and after correction, electrode at rest
.option num_threads=1
.param tclk = 10u
.param taz = {8*tclk}

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters: AZ for 8 clocks, then integrating
VAZI azin 0 PULSE(0 {vdd} {taz} 2n 2n 1 2)
VBAI bain 0 PULSE(0 {vdd} {3*tclk} 2n 2n 1 2)
VBZI bzin 0 PULSE(0 {vdd} {6*tclk} 2n 2n 1 2)
VFLI flin 0 {vdd}
VPDI pdin 0 {vdd}
XIAZ az azin vddb vss offset_inv
XIBA ba bain vddb vss offset_inv
XIBZ bz bzin vddb vss offset_inv
XIFL flip flin vddb vss offset_inv
XIPD pd pdin vddb vss offset_inv

.subckt offset_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends offset_inv

* integrator with its phases, the input buffer on SUM and the comparator on OUT
* The buffer zeroes itself in the first six AZ clocks as the logic runs it, and the electrode
* rests at VCM, so SUM sees the buffer's output and, during AZ, the top cell's snubber.
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
XCLK flip az pd p0 p0b p1 p1b aze azeb azs azsb ins insb vdda vss clkgen
XI sum out out vcm p0 p0b p1 p1b aze azeb azs azsb ins insb pd pd ptail nbias ncas pcas vdda vss integrator
XCMP out vcm vss pd icmp cmp vdda vss comparator
XBUF in sum vcm ptail bz ba pd vdda vss inbuf
RE in vcm 200k
XSNB sum az vdda vss noniq_snubber
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/noniq.spice

* figures
.meas tran os_az avg par('v(sum)-v(vcm)') from={taz-2*tclk} to={taz-100n}
.meas tran os_int avg par('v(sum)-v(vcm)') from={taz+200n} to={taz+3*tclk}
.meas tran uncorrected_mv param='os_az*1e3'
.meas tran corrected_mv param='os_int*1e3'

* Steps of at most 250 ns read the corrected offset 7 uV less negative than the 10 ns limit
* at tt (doc/sweeps.md), and make each of the 80 mismatch runs three times faster.
.tran 10n {taz+3*tclk} 0 250n
.save v(sum) v(vcm) v(out)
.end
