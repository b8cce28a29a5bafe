Input buffer output DC with the electrode current flowing through auto-zero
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

* controls through kit inverters, as in the offset bench
VBAI bain 0 PULSE(0 {vdd} {tba} 1n 1n 1 2)
VBZI bzin 0 PULSE(0 {vdd} {tbz} 1n 1n 1 2)
VPDI pdin 0 {vdd}
XIBA ba bain vddb vss azl_inv
XIBZ bz bzin vddb vss azl_inv
XIPD pd pdin vddb vss azl_inv

.subckt azl_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends azl_inv

* A 2.037 nF electrode at 12 mV carries 60 nA, and the sine's phase puts the
* current's peak on the fall of bz, the end of the compensating source's sample.
VEXC exc 0 SIN({vcm} 12m 390.625 0 0 {-360*390.625*tbz})
CEL exc el 2.037n
VEL el in 0
CPIN in vss 2p

* buffer, its output into a source that stands for SUM held at VCM
XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias
XB in out vcm ptail bz ba pd vdda vss inbuf
VSUM out vsum 0
VSUMS vsum 0 {vcm}

* Output less the electrode current over the last clock: what the sampled
* source left, with the signal removed.
.meas tran out_err avg par('i(VSUM)-i(VEL)') from={tend-tclk} to={tend}
.meas tran el_end avg i(VEL) from={tbz-tclk} to={tbz}
.meas tran out_dc_load_na param='out_err*1e9'
.meas tran electrode_na param='el_end*1e9'
.meas tran in_tie max par('abs(v(in)-v(vcm))') from={tbz-tclk} to={tbz-10n}
.meas tran in_tie_mv param='in_tie*1e3'

.tran 10n {tend} 0 100n
.save i(VSUM) i(VEL) v(in) v(vcm)
.end
