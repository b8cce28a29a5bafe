Input buffer output current noise
.option num_threads=1

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters; bzs holds copy s in its sample, bz the other connected
VBZS bzsin 0 0
VBZI bzin 0 {vdd}
VBAI bain 0 {vdd}
VPDI pdin 0 {vdd}
XIBS bzs bzsin vddb vss noise_inv
XIBZ bz bzin vddb vss noise_inv
XIBA ba bain vddb vss noise_inv
XIPD pd pdin vddb vss noise_inv

.subckt noise_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends noise_inv

XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias

* Copy s gives the compensating source's sampled gate level. Copy n is
* connected, 200 kOhm at IN, its held gate set to that level through 1 GH
* (open at every noise frequency, as the hold capacitor is). The inductor from
* g to xa stands for the charge on the series capacitor, as in the loop bench.
* Its output current is read as a voltage by Hout.
Xs in_s out_s vcm ptail bzs ba pd vdda vss inbuf
RE_s in_s vcm 200k
VO_s out_s 0 {vcm}
Ls xs.g xs.xa 1g
Xn in out vcm ptail bz ba pd vdda vss inbuf
VEXC exc 0 dc {vcm} ac 0
RE in exc 200k
VO out 0 {vcm}
Ln xn.g xn.xa 1g
VHn hset 0 1
LHn hset xn.h 1g
Hout iout 0 VO 1

* Copy m carries 300 MOhm, the 40 pA electrode, on which the amplifier's voltage
* noise drives almost no current, so its output is the bias sources' noise.
Xm in_m out_m vcm ptail bz ba pd vdda vss inbuf
RE_m in_m exc 300meg
VO_m out_m 0 {vcm}
Lm xm.g xm.xa 1g
LHm hset xm.h 1g
Hout_m iout_m 0 VO_m 1

.control
let i100 = -1
let i390 = -1
let i1172 = -1
let v390 = -1
let b100 = -1
let b390 = -1
let b1172 = -1
let level = 0
op
let const.level = v(xs.h)
let out_dc = i(vo) * 1e9
echo progress: held level $&level V
destroy all
alter vhn dc = $&level

noise v(iout) vexc lin 2 100 390.625
setplot previous
let const.i100 = onoise_spectrum[0] * 1e12
let const.i390 = onoise_spectrum[1] * 1e12
destroy all
noise v(iout) vexc lin 2 1171.875 1200
setplot previous
let const.i1172 = onoise_spectrum[0] * 1e12
destroy all
noise v(iout_m) vexc lin 2 100 390.625
setplot previous
let const.b100 = onoise_spectrum[0] * 1e12
let const.b390 = onoise_spectrum[1] * 1e12
destroy all
noise v(iout_m) vexc lin 2 1171.875 1200
setplot previous
let const.b1172 = onoise_spectrum[0] * 1e12
destroy all
noise v(in) vexc lin 2 390.625 400
setplot previous
let const.v390 = onoise_spectrum[0] * 1e9
destroy all

echo out_noise_100_pa = $&i100
echo out_noise_390_pa = $&i390
echo out_noise_1172_pa = $&i1172
echo bias_noise_100_pa = $&b100
echo bias_noise_390_pa = $&b390
echo bias_noise_1172_pa = $&b1172
echo amp_noise_390_nv = $&v390
.endc
.end
