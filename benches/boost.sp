Gain-boost loop gains
.option num_threads=1

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vcm vcm 0 {vcm}
Rcm vcm vcmr 100
Vpd pd 0 0

* IBIAS from a pfet mirror on the bench supply
.subckt bench_ibias out vbench
Iref ref 0 1u
XMref ref ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMout out ref vbench vbench sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias

* OTA in unity feedback
* The main loop is closed as during offset sampling, the widest of its three
* connections. OUT carries the idle comparator and 0.35 pF of switch drains and
* wire. Near the booster crossings the 15 kOhm switches hide Cf and the summing
* node from OUT, and a lighter OUT costs margin.
XIb ibias vbench bench_ibias
Xbias ibias icmp ptail nbias ncas pcas pd vdd 0 bias
Xota vcmr out out nboost ncas_r pboost pcas_r ptail nbias ncas pcas pd vdd 0 ota
Xcmp out vcmr 0 pd icmp cmp vdd 0 comparator
Cout out 0 0.35p

* Each booster loop is opened between the booster output and the cascode gate
* by a 0 V source and a current source (Middlebrook's double injection), so both
* sides keep their own loads and the DC point stays closed.
Vin ncas_r nboost dc 0 ac 0
Iin 0 nboost dc 0 ac 0
Vip pcas_r pboost dc 0 ac 0
Iip 0 pboost dc 0 ac 0

.control
let worst_dc = 1000
let vx_n = 0
let vy_n = 0
let vx_p = 0
let vy_p = 0
let pm_n = -1000
let pm_p = -1000
let fu_n = -1
let fu_p = -1
let dc_n = -1000
let dc_p = -1000

* check the operating point
op
let const.worst_dc = abs(v(out) - v(vcm))
let ncas_level = v(ncas_r)
let pcas_level = v(pcas_r)
echo progress: output within $&worst_dc V of VCM, ncas_r at $&ncas_level V, pcas_r at $&pcas_level V
destroy all

* inject a voltage, then a current, at the nmos booster output
alter vin acmag = 1
ac dec 40 10 1g
let const.vx_n = v(nboost)
let const.vy_n = v(ncas_r)
destroy all
alter vin acmag = 0
alter iin acmag = 1
ac dec 40 10 1g
let tv = -const.vx_n / const.vy_n
let iy = -i(vin)
let ti = (1 - iy) / iy
let loop_n = (tv * ti - 1) / (tv + ti + 2)
let magnitude = mag(loop_n)
let margin = 180 + cph(loop_n) * 180 / pi
let const.dc_n = db(magnitude[0])
meas ac unity when magnitude=1 fall=last
meas ac phase find margin when magnitude=1 fall=last
let const.fu_n = unity / 1e6
let const.pm_n = phase
destroy all
alter iin acmag = 0
echo progress: nmos booster, gain $&dc_n dB, crossing $&fu_n MHz, margin $&pm_n deg

* the same at the pmos booster output
alter vip acmag = 1
ac dec 40 10 1g
let const.vx_p = v(pboost)
let const.vy_p = v(pcas_r)
destroy all
alter vip acmag = 0
alter iip acmag = 1
ac dec 40 10 1g
let tv = -const.vx_p / const.vy_p
let iy = -i(vip)
let ti = (1 - iy) / iy
let loop_p = (tv * ti - 1) / (tv + ti + 2)
let magnitude = mag(loop_p)
let margin = 180 + cph(loop_p) * 180 / pi
let const.dc_p = db(magnitude[0])
meas ac unity when magnitude=1 fall=last
meas ac phase find margin when magnitude=1 fall=last
let const.fu_p = unity / 1e6
let const.pm_p = phase
destroy all
echo progress: pmos booster, gain $&dc_p dB, crossing $&fu_p MHz, margin $&pm_p deg

* report
if fu_n le 0 or fu_p le 0
  echo error: a booster loop gain never crossed unity
else
  if worst_dc gt 0.05
    echo error: the output sits $&worst_dc V away from VCM
  else
    echo pm_n_deg = $&pm_n
    echo pm_p_deg = $&pm_p
  end
end
.endc

.end
