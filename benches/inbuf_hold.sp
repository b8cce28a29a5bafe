Input buffer: leakage of the compensating source's held gate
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

* Copy s samples and gives the held level. Copies a and b are connected, with the
* held node pinned at that level and 1 mV above it: the pin's current in a is the
* leakage of h, switch, dummy, junctions and gate together, and the output
* currents of a and b give the source's gm. The inductors hold x at the level
* where the loop leaves it, as in the loop bench.
Xs in_s out_s vcm ptail bzs ba pd vdda vss inbuf
RE_s in_s vcm 200k
VO_s out_s 0 {vcm}
Ls xs.g xs.xa 1g
Xa in_a out_a vcm ptail bz ba pd vdda vss inbuf
RE_a in_a vcm 200k
VO_a out_a 0 {vcm}
La xa.g xa.xa 1g
VHa xa.h 0 1
Xb in_b out_b vcm ptail bz ba pd vdda vss inbuf
RE_b in_b vcm 200k
VO_b out_b 0 {vcm}
Lb xb.g xb.xa 1g
VHb xb.h 0 1

.control
let drift = -1000
let level = 0
op
let const.level = v(xs.h)
echo progress: held level $&level V
destroy all
alter vha dc = $&level
let above = level + 1m
alter vhb dc = $&above
tran 100n 100u 0 1u
meas tran ileak avg i(vha) from=50u to=100u
meas tran ia avg i(vo_a) from=50u to=100u
meas tran ib avg i(vo_b) from=50u to=100u
let gm = (ib - ia) / 1m
let leak_fa = ileak * 1e15
let gm_us = gm * 1e6
echo progress: leakage $&leak_fa fA, source gm $&gm_us uS
* drift over 164 ms on the 8 pF hold capacitor
let const.drift = ileak * 164m / 8p * gm * 1e9
echo sink_drift_na = $&drift
.endc
.end
