Input buffer loop gain, input impedance and current gain
.option num_threads=1

* supplies
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VSS vss 0 0
VCMS vcms 0 {vcm}
RVCM vcms vcm 100
IBIAS vddb ibias 1u
RBIAS vddb ibias 1g

* controls through kit inverters, buffer connected
VBZI bzin 0 {vdd}
VBAI bain 0 {vdd}
VPDI pdin 0 {vdd}
XIBZ bz bzin vddb vss loop_inv
XIBA ba bain vddb vss loop_inv
XIPD pd pdin vddb vss loop_inv

.subckt loop_inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
C1 y vss 5f
.ends loop_inv

XBIAS ibias icmp ptail nbias ncas pcas pd vdda vss bias

* The loop runs x, amplifier, g, XMcg, x. Each load has two copies with x
* driven by an AC source through 1 F: one closed, one with g grounded for AC
* by 1 F, so that T = (Y_closed - Y_dead) / Y_dead is the loop gain cut at the
* gate of XMcg, the load and every other branch at x included. The 1 GH
* inductor from g to xa stands for the charge that offset sampling leaves on
* the series capacitor. It closes the amplifier on itself at DC, so that x
* finds the level where XMcg carries exactly XIb, and is open above 1 Hz.
* The same holds the bias gates nbh, pbh and nrh on their references.

* bare pin
Xp_c in_p_c out_p_c vcm ptail bz ba pd vdda vss inbuf
Cp_c in_p_c 0 5p
Vp_c ap_c 0 dc 0 ac 1
Cap_c ap_c xp_c.x 1
Lp_c xp_c.g xp_c.xa 1g
Lp_c_ns xp_c.ns xp_c.nbh 1g
Lp_c_pb xp_c.pb xp_c.pbh 1g
Lp_c_nr xp_c.nb xp_c.nrh 1g
Vop_c out_p_c 0 {vcm}
Xp_d in_p_d out_p_d vcm ptail bz ba pd vdda vss inbuf
Cp_d in_p_d 0 5p
Vp_d ap_d 0 dc 0 ac 1
Cap_d ap_d xp_d.x 1
Lp_d xp_d.g xp_d.xa 1g
Lp_d_ns xp_d.ns xp_d.nbh 1g
Lp_d_pb xp_d.pb xp_d.pbh 1g
Lp_d_nr xp_d.nb xp_d.nrh 1g
Cdp xp_d.g 0 1
Vop_d out_p_d 0 {vcm}

* 47 pF
Xm_c in_m_c out_m_c vcm ptail bz ba pd vdda vss inbuf
Cm_c in_m_c 0 47p
Vm_c am_c 0 dc 0 ac 1
Cam_c am_c xm_c.x 1
Lm_c xm_c.g xm_c.xa 1g
Lm_c_ns xm_c.ns xm_c.nbh 1g
Lm_c_pb xm_c.pb xm_c.pbh 1g
Lm_c_nr xm_c.nb xm_c.nrh 1g
Vom_c out_m_c 0 {vcm}
Xm_d in_m_d out_m_d vcm ptail bz ba pd vdda vss inbuf
Cm_d in_m_d 0 47p
Vm_d am_d 0 dc 0 ac 1
Cam_d am_d xm_d.x 1
Lm_d xm_d.g xm_d.xa 1g
Lm_d_ns xm_d.ns xm_d.nbh 1g
Lm_d_pb xm_d.pb xm_d.pbh 1g
Lm_d_nr xm_d.nb xm_d.nrh 1g
Cdm xm_d.g 0 1
Vom_d out_m_d 0 {vcm}

* 2.04 nF electrode and 2 pF of pin
Xn_c in_n_c out_n_c vcm ptail bz ba pd vdda vss inbuf
Cn_c in_n_c 0 2.042n
Vn_c an_c 0 dc 0 ac 1
Can_c an_c xn_c.x 1
Ln_c xn_c.g xn_c.xa 1g
Ln_c_ns xn_c.ns xn_c.nbh 1g
Ln_c_pb xn_c.pb xn_c.pbh 1g
Ln_c_nr xn_c.nb xn_c.nrh 1g
Von_c out_n_c 0 {vcm}
Xn_d in_n_d out_n_d vcm ptail bz ba pd vdda vss inbuf
Cn_d in_n_d 0 2.042n
Vn_d an_d 0 dc 0 ac 1
Can_d an_d xn_d.x 1
Ln_d xn_d.g xn_d.xa 1g
Ln_d_ns xn_d.ns xn_d.nbh 1g
Ln_d_pb xn_d.pb xn_d.pbh 1g
Ln_d_nr xn_d.nb xn_d.nrh 1g
Cdn xn_d.g 0 1
Von_d out_n_d 0 {vcm}

* input impedance and current gain, the pin driven
Xz in_z out_z vcm ptail bz ba pd vdda vss inbuf
Vz az 0 dc 0 ac 1
Caz az in_z 1
Lz xz.g xz.xa 1g
Lz_ns xz.ns xz.nbh 1g
Lz_pb xz.pb xz.pbh 1g
Lz_nr xz.nb xz.nrh 1g
Voz out_z 0 {vcm}

* DC transfer, the pin fed by a current
Xt in_t out_t vcm ptail bz ba pd vdda vss inbuf
It 0 in_t dc 0
Ct in_t 0 5p
Lt xt.g xt.xa 1g
Lt_ns xt.ns xt.nbh 1g
Lt_pb xt.pb xt.pbh 1g
Lt_nr xt.nb xt.nrh 1g
Vot out_t 0 {vcm}

.control
let pm_pin = -1000
let pm_47p = -1000
let pm_2n = -1000
let zin = -1
let gerr = -1000
let gdc = -1000
let iout_p = 0
let iout_n = 0

* operating point
op
let lx = v(xz.x) - v(vcm)
let ly = v(xz.y)
let lg = v(xz.g)
let lo = v(xz.o)
let lh = v(xz.h)
let ldc = v(xz.dc)
let lvbc = v(xz.vbc)
let lr = v(xz.r)
let iz = i(voz) * 1e9
echo progress: x-vcm $&lx V, y $&ly V, g $&lg V, o $&lo V, h $&lh V, dc $&ldc V, r $&lr V, output $&iz nA
destroy all

* DC transfer from -60 to +60 nA
alter it dc = 60n
op
let const.iout_p = i(vot)
destroy all
alter it dc = -60n
op
let const.iout_n = i(vot)
destroy all
let const.gdc = ((iout_p - iout_n) / 120n - 1) * 100
echo progress: DC current gain error $&gdc %

ac dec 40 1 100meg
let t_pin = (vp_c#branch - vp_d#branch) / vp_d#branch
let t_47p = (vm_c#branch - vm_d#branch) / vm_d#branch
let t_2n = (vn_c#branch - vn_d#branch) / vn_d#branch
let mag_pin = mag(t_pin)
let mag_47p = mag(t_47p)
let mag_2n = mag(t_2n)
let ph_pin = 180 + ph(t_pin) * 180 / pi
let ph_47p = 180 + ph(t_47p) * 180 / pi
let ph_2n = 180 + ph(t_2n) * 180 / pi
meas ac fu_pin when mag_pin=1 fall=last
meas ac fu_47p when mag_47p=1 fall=last
meas ac fu_2n when mag_2n=1 fall=last
meas ac m_pin find ph_pin when mag_pin=1 fall=last
meas ac m_47p find ph_47p when mag_47p=1 fall=last
meas ac m_2n find ph_2n when mag_2n=1 fall=last
* fold each margin into -180 to 180 deg
let const.pm_pin = m_pin - 360 * (m_pin gt 180)
let const.pm_47p = m_47p - 360 * (m_47p gt 180)
let const.pm_2n = m_2n - 360 * (m_2n gt 180)
let yz = -vz#branch
let zmag = 1 / mag(yz)
let gain = voz#branch / yz
let gmag = mag(gain)
meas ac zin390 find zmag at=390.625
let zre = real(1 / yz)
let zim = imag(1 / yz)
meas ac zre390 find zre at=390.625
meas ac zim390 find zim at=390.625
meas ac g390 find gmag at=390.625
let const.zin = zin390
let const.gerr = (g390 - 1) * 100
echo progress: crossings $&fu_pin, $&fu_47p, $&fu_2n Hz
echo progress: Zin at 390.625 Hz $&zre390 + j $&zim390 Ohm
destroy all

echo pm_pin_deg = $&pm_pin
echo pm_47p_deg = $&pm_47p
echo pm_2n_deg = $&pm_2n
echo zin_ohm = $&zin
echo gain_err_pct = $&gerr
echo gain_dc_err_pct = $&gdc
.endc
.end
