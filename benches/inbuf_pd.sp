Input buffer supply current in power-down
.option num_threads=1

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDI vddi 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters: power-down, bz and ba high
VBZI bzin 0 0
VBAI bain 0 0
VPDI pdin 0 0
XIBZ bz bzin vddb vss pd_inv
XIBA ba bain vddb vss pd_inv
XIPD pd pdin vddb vss pd_inv

.subckt pd_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends pd_inv

* buffer alone on VDDI, 200 kOhm at IN, its output on a source at VCM
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
XB in out vcm ptail bz ba pd vddi vss inbuf
RE in vcm 200k
VSUM out vsum 0
VSUMS vsum 0 {vcm}

.meas tran idd avg i(VDDI) from=40u to=50u
.meas tran pd_current_na param='-idd*1e9'
.meas tran in_pd max par('abs(v(in)-v(vcm))') from=40u to=50u
.meas tran in_pd_mv param='in_pd*1e3'

.tran 100n 50u 0 1u
.save i(VDDI) v(in) v(vcm)
.end
