Input buffer: leakage of the held gates
.option num_threads=1
* The default gmin puts 1 pS across every junction, about 1 pA here, which
* would hide the femtoamp leakage this bench is for.
.option gmin=1e-18

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters; bzs holds copy s in its sample, bz the others connected
VBZS bzsin 0 0
VBZI bzin 0 {vdd}
VBAI bain 0 {vdd}
VPDI pdin 0 {vdd}
XIBS bzs bzsin vddb vss hold_inv
XIBZ bz bzin vddb vss hold_inv
XIBA ba bain vddb vss hold_inv
XIPD pd pdin vddb vss hold_inv

.subckt hold_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends hold_inv

XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias

* Copy s samples and gives the held levels: h from its own sample, nbh, pbh and
* nrh from their references through 1 GH, as ba would leave them. Copy a is connected
* with every held node pinned at its level: each pin's current is the leakage of
* that node (switch, balancing junctions and gates together), and an AC drive of
* the pin gives the node's capacitance. Copies bh, bn, bp and br each have one
* node 1 mV above its level, and their output currents against a give each node's
* gm; for nrh that is the current that IN's move drives into 200 kOhm.
* The inductors hold x at the level where the loop leaves it, as in the loop bench.
Xs in_s out_s vcm ptail bzs ba pd vdda vss inbuf
RE_s in_s vcm 200k
VO_s out_s 0 {vcm}
Ls xs.g xs.xa 1g
LNs xs.ns xs.nbh 1g
LPs xs.pb xs.pbh 1g
LRs xs.nb xs.nrh 1g
Xa in_a out_a vcm ptail bz ba pd vdda vss inbuf
RE_a in_a vcm 200k
VO_a out_a 0 {vcm}
La xa.g xa.xa 1g
VHa xa.h 0 1
VNa xa.nbh 0 1
VPa xa.pbh 0 1
VRa xa.nrh 0 1
Xbh in_bh out_bh vcm ptail bz ba pd vdda vss inbuf
RE_bh in_bh vcm 200k
VO_bh out_bh 0 {vcm}
Lbh xbh.g xbh.xa 1g
VHbh xbh.h 0 1
VNbh xbh.nbh 0 1
VPbh xbh.pbh 0 1
VRbh xbh.nrh 0 1
Xbn in_bn out_bn vcm ptail bz ba pd vdda vss inbuf
RE_bn in_bn vcm 200k
VO_bn out_bn 0 {vcm}
Lbn xbn.g xbn.xa 1g
VHbn xbn.h 0 1
VNbn xbn.nbh 0 1
VPbn xbn.pbh 0 1
VRbn xbn.nrh 0 1
Xbp in_bp out_bp vcm ptail bz ba pd vdda vss inbuf
RE_bp in_bp vcm 200k
VO_bp out_bp 0 {vcm}
Lbp xbp.g xbp.xa 1g
VHbp xbp.h 0 1
VNbp xbp.nbh 0 1
VPbp xbp.pbh 0 1
VRbp xbp.nrh 0 1
Xbr in_br out_br vcm ptail bz ba pd vdda vss inbuf
RE_br in_br vcm 200k
VO_br out_br 0 {vcm}
Lbr xbr.g xbr.xa 1g
VHbr xbr.h 0 1
VNbr xbr.nbh 0 1
VPbr xbr.pbh 0 1
VRbr xbr.nrh 0 1

.control
let drift = -1000
let hlevel = 0
let nlevel = 0
let plevel = 0
let rlevel = 0
let rcap = 0
let rleak = 0
let rgm = 0
let hcap = 0
let ncap = 0
let pcap = 0
let hleak = 0
let nleak = 0
let pleak = 0
let hgm = 0
let ngm = 0
let pgm = 0
op
let const.hlevel = v(xs.h)
let const.nlevel = v(xs.nbh)
let const.plevel = v(xs.pbh)
let const.rlevel = v(xs.nrh)
echo progress: held levels h $&hlevel V, nbh $&nlevel V, pbh $&plevel V, nrh $&rlevel V
destroy all

* pin every copy at the levels, one node of each b copy 1 mV above
let above = hlevel + 1m
alter vha dc = $&hlevel
alter vhbh dc = $&above
alter vhbn dc = $&hlevel
alter vhbp dc = $&hlevel
alter vhbr dc = $&hlevel
let above = nlevel + 1m
alter vna dc = $&nlevel
alter vnbh dc = $&nlevel
alter vnbn dc = $&above
alter vnbp dc = $&nlevel
alter vnbr dc = $&nlevel
let above = plevel + 1m
alter vpa dc = $&plevel
alter vpbh dc = $&plevel
alter vpbn dc = $&plevel
alter vpbp dc = $&above
alter vpbr dc = $&plevel
let above = rlevel + 1m
alter vra dc = $&rlevel
alter vrbh dc = $&rlevel
alter vrbn dc = $&rlevel
alter vrbp dc = $&rlevel
alter vrbr dc = $&above

* leakage of each node and the gm of each
tran 100n 100u 0 1u
meas tran hpin avg i(vha) from=50u to=100u
meas tran npin avg i(vna) from=50u to=100u
meas tran ppin avg i(vpa) from=50u to=100u
meas tran rpin avg i(vra) from=50u to=100u
meas tran ia avg i(vo_a) from=50u to=100u
meas tran ibh avg i(vo_bh) from=50u to=100u
meas tran ibn avg i(vo_bn) from=50u to=100u
meas tran ibp avg i(vo_bp) from=50u to=100u
meas tran ibr avg i(vo_br) from=50u to=100u
let const.hgm = (ibh - ia) / 1m
let const.ngm = (ibn - ia) / 1m
let const.pgm = (ibp - ia) / 1m
let const.rgm = (ibr - ia) / 1m
let const.hleak = hpin
let const.nleak = npin
let const.pleak = ppin
let const.rleak = rpin
destroy all

* capacitance of each node, from its pin's current at 1 kHz
alter vha ac = 1
ac lin 1 1k 1k
let const.hcap = abs(imag(i(vha))) / (2 * pi * 1k)
destroy all
alter vha ac = 0
alter vna ac = 1
ac lin 1 1k 1k
let const.ncap = abs(imag(i(vna))) / (2 * pi * 1k)
destroy all
alter vna ac = 0
alter vpa ac = 1
ac lin 1 1k 1k
let const.pcap = abs(imag(i(vpa))) / (2 * pi * 1k)
destroy all
alter vpa ac = 0
alter vra ac = 1
ac lin 1 1k 1k
let const.rcap = abs(imag(i(vra))) / (2 * pi * 1k)
destroy all

* output drift over 164 ms from every held node together
let hdrift = hleak * 164m / hcap * hgm * 1e9
let ndrift = nleak * 164m / ncap * ngm * 1e9
let pdrift = pleak * 164m / pcap * pgm * 1e9
let rdrift = rleak * 164m / rcap * rgm * 1e9
let const.drift = hdrift + ndrift + pdrift + rdrift
let hleak_fa = hleak * 1e15
let nleak_fa = nleak * 1e15
let pleak_fa = pleak * 1e15
let rleak_fa = rleak * 1e15
let hcap_pf = hcap * 1e12
let ncap_pf = ncap * 1e12
let pcap_pf = pcap * 1e12
let rcap_pf = rcap * 1e12
let hgm_us = hgm * 1e6
let ngm_us = ngm * 1e6
let pgm_us = pgm * 1e6
let rgm_us = rgm * 1e6
echo progress: h leaks $&hleak_fa fA on $&hcap_pf pF at $&hgm_us uS, drift $&hdrift nA
echo progress: nbh leaks $&nleak_fa fA on $&ncap_pf pF at $&ngm_us uS, drift $&ndrift nA
echo progress: pbh leaks $&pleak_fa fA on $&pcap_pf pF at $&pgm_us uS, drift $&pdrift nA
echo progress: nrh leaks $&rleak_fa fA on $&rcap_pf pF at $&rgm_us uS, drift $&rdrift nA
echo h_drift_na = $&hdrift
echo nbh_drift_na = $&ndrift
echo pbh_drift_na = $&pdrift
echo nrh_drift_na = $&rdrift
echo sink_drift_na = $&drift
.endc
.end
