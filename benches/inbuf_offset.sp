Input buffer offset after auto-zero
.option num_threads=1
.param tclk = 10u
.param tba = {9*tclk}
.param tbz = {12*tclk}
.param tend = {15*tclk}

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters: six clocks of bias start and three of
* amplifier offset with ba high, three more with bz alone, then connected
VBAI bain 0 PULSE(0 {vdd} {tba} 1n 1n 1 2)
VBZI bzin 0 PULSE(0 {vdd} {tbz} 1n 1n 1 2)
VPDI pdin 0 {vdd}
XIBA ba bain vddb vss offset_inv
XIBZ bz bzin vddb vss offset_inv
XIPD pd pdin vddb vss offset_inv

.subckt offset_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends offset_inv

* buffer, its output into a source that stands for SUM held at VCM
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
VDDI vddi 0 {vdd}
XB in out vcm ptail bz ba pd vddi vss inbuf
RE in vcm 200k
CE in vss 2p
VSUM out vsum 0
VSUMS vsum 0 {vcm}

* figures over the last clock
* out_dc_na is the buffer's own DC: the output less the electrode current that
* the offset at IN drives through RE, which in_vcm_mv bounds on its own.
.meas tran in_off avg par('v(in)-v(vcm)') from={tend-tclk} to={tend}
.meas tran out_avg avg i(VSUM) from={tend-tclk} to={tend}
.meas tran in_vcm_mv param='in_off*1e3'
.meas tran out_dc_na param='(out_avg+in_off/200k)*1e9'
.meas tran out_total_na param='out_avg*1e9'
.meas tran idd avg i(VDDI) from={tend-tclk} to={tend}
.meas tran supply_ua param='-idd*1e6'

.tran 10n {tend} 0 100n
.save v(in) v(vcm) i(VSUM) i(VDDI) v(xb.x) v(xb.g) v(xb.h) v(xb.o) v(xb.y)
.end
